#include "logic.hpp"

#include "Vcomiro_ctrl.h"
#include "verilated.h"

namespace comiro {

Logic::Logic() : context_(new VerilatedContext), top_(new Vcomiro_ctrl(context_.get())) {
  context_->randReset(0);
  top_->clk = 0;
  top_->standby = 0;
  top_->reg_we = 0;
  top_->reg_addr = 0;
  top_->reg_wdata = 0;
  drive(CoreOutputs{});
  top_->rst_n = 0;
  top_->eval();
  top_->rst_n = 1;
  top_->eval();
}

Logic::~Logic() { top_->final(); }

void Logic::drive(const CoreOutputs& in) {
  top_->q = in.q & 0x1FFu;
  top_->wf = in.wf & 0xFFu;
  top_->wb = in.wb & 0xFFu;
  top_->c = in.c & 0xFFFu;
}

Pins Logic::pins() const {
  Pins pins;
  pins.u = top_->u;
  pins.d = top_->d;
  pins.band = top_->band;
  pins.icp = top_->icp;
  pins.n = top_->n;
  pins.pfd_en = top_->pfd_en;
  pins.force = top_->pump_force;
  pins.order = top_->order;
  pins.fwd = top_->fwd;
  pins.iro_run = top_->iro_run;
  pins.ring_en = top_->ring_en;
  pins.cnt_rst = top_->cnt_rst;
  pins.fc_gate = top_->fc_gate;
  pins.fc_clear = top_->fc_clear;
  pins.fc_sel = top_->fc_sel;
  pins.pd = top_->pd;
  return pins;
}

Pins Logic::rising(const CoreOutputs& held, const CoreOutputs& sampled) {
  drive(held);
  ++edges_;
  if (!writes_.empty() && edges_ > 3) {
    top_->reg_we = 1;
    top_->reg_addr = writes_.front().first & 15u;
    top_->reg_wdata = writes_.front().second & 0xFFFFu;
    writes_.pop_front();
  }
  top_->clk = 1;
  top_->eval();
  top_->reg_we = 0;
  drive(sampled);
  top_->eval();
  return pins();
}

Pins Logic::falling(const CoreOutputs& now) {
  drive(now);
  top_->clk = 0;
  top_->eval();
  return pins();
}

bool Logic::lock() const { return top_->lock; }

unsigned Logic::read(unsigned address) {
  unsigned saved = top_->reg_addr;
  top_->reg_addr = address & 15u;
  top_->eval();
  unsigned value = top_->reg_rdata;
  top_->reg_addr = saved;
  top_->eval();
  return value;
}

void Logic::set_standby(bool on) {
  top_->standby = on;
  top_->eval();
}

}  // namespace comiro

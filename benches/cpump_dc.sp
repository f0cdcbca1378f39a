* comiro cpump: up current and up/dn difference against the output voltage, every code
.options num_threads=1
.csparam vsup={vdd}

* The up current is read from a pump in forced-up mode, where the dn current is parked and the
* follower keeps dump on out. The difference comes from a pump with up and dn both on, as in the
* reset overlap. A pump held up alone would pull dump to a rail and read leakage as current.
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vforce force 0 0
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
vi4 i4 0 0
iibf vdd ibf 20u
iibo vdd ibo 20u
vout out 0 0.9
vmf out outf 0
vmo out outo 0
xforced 0 hi 0 hi hi i0 i1 i2 i3 i4 ibf outf vdd 0 cpump
xoverlap hi 0 hi 0 force i0 i1 i2 i3 i4 ibo outo vdd 0 cpump

.control
set wr_singlescale
let code = 0
while code le 31
  alter vi0 dc = (code - 2*floor(code/2))*vsup
  alter vi1 dc = (floor(code/2) - 2*floor(code/4))*vsup
  alter vi2 dc = (floor(code/4) - 2*floor(code/8))*vsup
  alter vi3 dc = (floor(code/8) - 2*floor(code/16))*vsup
  alter vi4 dc = floor(code/16)*vsup
  dc vout 0.4 1.5 0.05
  let up_a = i(vmf)
  let net_a = -i(vmo)
  wrdata cpump_dc_$&code up_a net_a
  destroy all
  let code = code + 1
end
op
let ib_v = v(ibf)
print ib_v
.endc
.end

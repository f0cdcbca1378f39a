* comiro cpump: up and dn currents against the out voltage, codes 0 to 15
* Typical corner. For slow and fast, change the .lib corner, vs and .temp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cpump.spice
.options num_threads=1
.param vs=1.8
.temp 27
.csparam vsup={vs}

vdd vdd 0 {vs}
vhi hi 0 {vs}
vforce force 0 0
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0

* one pump held up, one held dn and one idle, all on the swept out voltage
vsw sw 0 0.9
vmup sw outu 0
vmdn sw outd 0
iibu vdd ibu 20u
iibd vdd ibd 20u
iibo vdd ibo 20u
xup hi 0 0 hi force i0 i1 i2 i3 ibu outu vdd 0 cpump
xdn 0 hi hi 0 force i0 i1 i2 i3 ibd outd vdd 0 cpump
xidle 0 hi 0 hi force i0 i1 i2 i3 ibo sw vdd 0 cpump

.control
let bad = 0
foreach code 0 1 3 7 15
  let c = $code
  alter vi0 dc = (c - 2*floor(c/2))*vsup
  alter vi1 dc = (floor(c/2) - 2*floor(c/4))*vsup
  alter vi2 dc = (floor(c/4) - 2*floor(c/8))*vsup
  alter vi3 dc = floor(c/8)*vsup
  dc vsw 0.4 1.4 0.1
  let iup = i(vmup)
  let idn = -i(vmdn)
  let dump_offset_mv = 1000*(v(xidle.dump) - v(sw))
  echo "code $code: out, up and dn current (A), dump minus out (mV)"
  print iup idn dump_offset_mv
  if c = 0
    if vecmax(abs(iup)) > 1e-7 or vecmax(abs(idn)) > 1e-7
      echo "ERROR: code 0 leaves current on"
      let bad = bad + 1
    end
  else
    if abs(iup[5]/c - 10e-6) > 2e-6 or abs(idn[5]/c - 10e-6) > 2e-6
      echo "ERROR: code $code current off target"
      let bad = bad + 1
    end
    let mismatch = 100*(iup - idn)/(0.5*(iup + idn))
    let mismatch_span = mismatch[1,9]
    let worst_mismatch_pct = vecmax(abs(mismatch_span))
    let icp_ua = 1e6*(iup[5] + idn[5])/2
    echo "code $code: Icp at 0.9 V and worst mismatch over 0.5 to 1.3 V"
    print icp_ua worst_mismatch_pct
  end
end
let ib_volts = v(ibu)[5]
print ib_volts
if bad > 0
  echo "ERROR: $&bad checks failed"
end
.endc
.end

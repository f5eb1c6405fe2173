Mamelo supply power at the trim code, calibration idle
* benches/run.py sets code: the trim search's at the corner, or the header's
* for an `at` row
.include $ROOT/circuit/mamelo_analog.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/io.spice

Iin 0 src dc 20u
Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok
+ mamelo_analog

* An operating point can settle latches silently, so the current is averaged
* over a transient after the bias has come up. The load's current comes from
* vdd through VDD as well, so it is counted.
.options method=gear reltol=1e-4
.control
op
let src_dc = v(src)
alter vsrc_return = $&src_dc
tran 5n 6u 0 5n
meas tran ivdd avg i(VDD) from=4u to=6u
meas tran iload avg i(Vload) from=4u to=6u
meas tran ivddd avg i(VDDD) from=4u to=6u
meas tran iin_dc avg i(Vin_sense) from=4u to=6u
meas tran vdd_v avg v(vdd) from=4u to=6u
meas tran vddd_v avg v(vddd) from=4u to=6u
if abs(iin_dc - 20u) gt 0.2u
  echo "ERROR: dc current into iin is $&iin_dc, not 20 uA within 1%"
  quit 1
end
let p_mw = -ivdd*vdd_v*1e3 - ivddd*vddd_v*1e3
let ivdd_ua = -ivdd*1e6
echo "ivdd_ua = $&ivdd_ua"
echo "p_mw = $&p_mw"
.endc
.end

Mamelo distortion, 5 MHz at m = 50%, calibration idle
.param code=16
.include $ROOT/circuit/mamelo_analog.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/io.spice

Iin 0 src dc 20u
* the tone, left out of the settling run (see benches/run.py)
Istim 0 src sin(0 10u 5meg)
Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok
+ mamelo_analog

.options method=gear reltol=1e-4
.control
* Started from the settled levels held as .ic, as the thd bench is. The
* window holds ten periods from 2 us, and the 0.5 ns step keeps the 7th
* harmonic (35 MHz) at 57 points a period.
set filetype=binary
tran 0.5n 4u 0 0.5n
meas tran iin_dc avg i(Vin_sense) from=2u to=4u
if abs(iin_dc - 20u) gt 0.2u
  echo "ERROR: dc current into iin is $&iin_dc, not 20 uA within 1%"
  quit 1
end
write thd5.raw i(vload)
.endc
.end

Mamelo distortion against tone amplitude m and frequency f, calibration idle
.param code=16
.param m=0.3
.param f=1e6
.include $ROOT/circuit/mamelo_analog.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/io.spice

Iin 0 src dc 20u
* the tone, left out of the settling run (see benches/run.py)
Istim 0 src sin(0 {m*20u} {f})
Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok
+ mamelo_analog

* five whole periods of the tone from 2 us
.csparam tone_hz={f}
.csparam stop_s={2u + 5/f}

.options method=gear reltol=1e-4
.control
* run.py seeds this bench with .nodeset, not .ic as it does the thd bench, so
* the transient solves its own operating point first. That holds at tt, where
* the ac and noise benches solve theirs the same way.
set filetype=binary
tran 1n $&stop_s 0 1n
meas tran iin_dc avg i(Vin_sense) from=2u to=$&stop_s
if abs(iin_dc - 20u) gt 0.2u
  echo "ERROR: dc current into iin is $&iin_dc, not 20 uA within 1%"
  quit 1
end
* the tone frequency rides along as a vector for the post script
let f_tone = tone_hz + 0*time
write thd_sweep.raw i(vload) f_tone
.endc
.end

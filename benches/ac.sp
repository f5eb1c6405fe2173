Mamelo passband gain, untrimmed code, calibration idle
.param code=16
.include $ROOT/circuit/mamelo_analog.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/io.spice

Iin 0 src dc 20u ac 1
Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok
+ mamelo_analog

.control
op
let src_dc = v(src)
alter vsrc_return = $&src_dc
op
let iin_dc = i(Vin_sense)
if abs(iin_dc - 20u) gt 0.2u
  echo "ERROR: dc current into iin is $&iin_dc, not 20 uA within 1%"
  quit 1
end
let iout_dc_ua = i(Vload)*1e6
echo "iout_dc_ua = $&iout_dc_ua"

ac dec 20 1e4 1e9
let gain = mag(i(Vload))
meas ac gain_100k find gain at=1e5
if gain_100k le 0
  echo "ERROR: no gain at 100 kHz"
  quit 1
end
let gain_db = 20*log10(gain_100k)
echo "gain_db = $&gain_db"
let gdb = db(gain/gain_100k)
meas ac f3db when gdb=-3.0103 fall=1
let fc_mhz = f3db/1e6
echo "fc_untrimmed_mhz = $&fc_mhz"
* stopband: iout over iin at 100 MHz against the 100 kHz gain, negative in dB
meas ac rej_100mhz_db find gdb at=1e8
.endc
.end

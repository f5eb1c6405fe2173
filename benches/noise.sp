Mamelo output noise at the trim code, calibration idle
* benches/run.py sets code: the trim search's at the corner, or the header's
* for an `at` row
.include $ROOT/circuit/mamelo_analog.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/io.spice

Iin 0 src dc 20u ac 1
Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok
+ mamelo_analog

* The output current is read through Hout on the load's sense source, so the
* load's own thermal noise is not counted. The m = 30% tone is 4.24 uA rms.
* After noise the integrated plot is the current one. The spectrum plot is the
* one before it, and its number depends on the plots before, so we step back to
* write the density (A/sqrt(Hz)) and return to the integrated plot by name.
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
noise v(nout) Iin dec 20 1e3 1e7 1
set integrated = $curplot
setplot previous
wrdata noise_density.txt onoise_spectrum
setplot $integrated
print all > noise_devices.txt
let noise_na = onoise_total*1e9
let snr_db = 20*log10(4.2426e-6/onoise_total)
echo "noise_na = $&noise_na"
echo "snr_db = $&snr_db"
.endc
.end

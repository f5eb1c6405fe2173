Mamelo biquad core alone: passband gain with ideal bias currents
* Every current is its k = 1 value from the bias block and the dac. The
* cascodes are ideal voltages at their usual levels, and the output current
* is read in Vco.

Vvl vl 0 0.72
Iin 0 iin dc 20u ac 1
Vc1 c1 0 1.5
Vco co 0 1.5
Ii01 0 i01 60u
Ii02 0 i02 60u
Ii03 0 i03 60u
Isink1 n1 0 60u
Isink2 n2 0 120u
Vcta cta 0 2.5
Vcf cf 0 2.0
Vcrep crep 0 0

Xcore 0 vl iin c1 co i01 i02 i03 n1 n2 xh cta cf xl crep biquad_core

.control
op
let iout_dc_ua = -i(Vco)*1e6
echo "core_iout_dc_ua = $&iout_dc_ua"
ac dec 20 1e4 1e8
let gain = mag(i(Vco))
meas ac gain_100k find gain at=1e5
let gain_db = 20*log10(gain_100k)
echo "gain_db = $&gain_db"
let gdb = db(gain/gain_100k)
meas ac f3db when gdb=-3.0103 fall=1
let fc_mhz = f3db/1e6
echo "fc_mhz = $&fc_mhz"
.endc
.end

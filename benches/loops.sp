Mamelo loop gain of each regulation loop, code 16, calibration idle
.param code=16
.include $ROOT/circuit/mamelo_analog.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/io.spice

Iin 0 src dc 20u
Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok
+ mamelo_analog

* benches/loops.py breaks each loop with a 0 V source and a current source of
* no ac, then appends the two injection runs of each loop to this block.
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
.endc
.end

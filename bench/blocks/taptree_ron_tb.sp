Rigtap tap tree on-resistance sweep, whole path, all taps at one level
.include models.spice
.include ../../netlist/taptree.spice

* code bits from the integer, by the whole-circuit benches' decoding
.include ../transfer.spice
.param code=0
.param b0={bit(code,1)} b1={bit(code,2)} b2={bit(code,4)} b3={bit(code,8)} b4={bit(code,16)}

* force
vsup vdd 0 {vdd}
vtap tap 0 0.9
vout dacin 0 dc 0.899 ac 1
vc0 p0 0 {b0*vdd}
vc1 p1 0 {b1*vdd}
vc2 p2 0 {b2*vdd}
vc3 p3 0 {b3*vdd}
vc4 p4 0 {b4*vdd}
rc0 p0 code0 1k
rc1 p1 code1 1k
rc2 p2 code2 1k
rc3 p3 code3 1k
rc4 p4 code4 1k

* DUT, every tap on the same source
xdut vdd 0 tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ code0 code1 code2 code3 code4 dacin taptree

.control
set num_threads=1
let worst = 0
let worst_v = 0
let worst_code = 0
foreach code 0 15 16 31
  let c = $code
  alterparam code = $code
  reset
  let v = 0.6
  while v < 1.2001
    alter vtap dc = v
    alter vout dc = v - 0.001
    op
    let r = abs(0.001/i(vout))
    if r > worst
      let worst = r
      let worst_v = v
      let worst_code = c
    end
    let v = v + 0.025
  end
end
echo "ron_max_ohm = $&worst"
echo "ron_max_at_v = $&worst_v"
echo "ron_max_code = $&worst_code"

* dacin capacitance at code 16, taps at 0.9 V: the switches' own at 50 GHz (the on
* switch isolates the rest), the whole selected path at 1 MHz
alterparam code = 16
reset
alter vtap dc = 0.9
alter vout dc = 0.9
ac lin 1 50G 50G
let c_own = abs(imag(i(vout)))/(2*pi*50e9)*1e15
echo "dacin_tree_cap_ff = $&c_own"
ac lin 1 1MEG 1MEG
let c_path = abs(imag(i(vout)))/(2*pi*1e6)*1e15
echo "dacin_path_cap_ff = $&c_path"
.endc
.end

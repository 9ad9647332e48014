* Rigtap trim selector gate: on-resistance over 0.6..1.2 V (ron_ohm_at_MV, level in mV)
.include models.spice

* force
vsup vdd 0 {vdd}
.param vx=0.9
va a 0 {vx+0.001}
vc c 0 {vx}

* one selector gate, sizes as in refbuf
xn a vdd c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a 0 c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
let rmax = 0
foreach v 600 700 800 900 1000 1100 1200
  let vv = $v/1000
  alterparam vx=$&vv
  reset
  op
  let r = 0.001/(-i(va))
  echo "ron_ohm_at_$v = $&r"
  if r > rmax
    let rmax = r
  end
  destroy all
end
echo "ron_max_ohm = $&rmax"
.endc
.end

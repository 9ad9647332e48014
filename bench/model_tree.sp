* Rigtap model parameters: the tap tree's source resistance at codes 0 and 31
* A command bench's deck: rigtap.model includes it after the models and cells.
.include bench/transfer.spice
Vdd vdd 0 {vdd}
* string ends at the trim-15 levels, held as core_step holds them
Vrt rt_src 0 1.150
Vrb rb_src 0 0.665
Rrt rt_src rt 200
Rrb rb_src rb 200
* code 0 or 31 from sel: every code pin at the code's MSB, through 1 kOhm
Vsel sel 0 0
Bc c_src 0 V = v(vdd) * bit(v(sel), 16)
Rc0 c_src code0 {rpin}
Rc1 c_src code1 {rpin}
Rc2 c_src code2 {rpin}
Rc3 c_src code3 {rpin}
Rc4 c_src code4 {rpin}
Xcore vdd 0 rt rb ctr code0 code1 code2 code3 code4 dacin core
* 1 uA into dacin moves it by the resistance behind it: tree path, string tap and end source
Itest 0 dacin 0
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
cd $inputdir
save v(dacin) v(sel)
dc Itest 0 1u 1u vsel 0 31 31
wrdata model_tree.dat v(dacin) v(sel)
.endc
.end

* Side-state delays of sg13g2_a21oi_2 and sg13g2_o21ai_1
* make review writes @PDK_ROOT@ out and puts the kit's .spiceinit beside the deck.

.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0

* a21oi_2: load 4 x A2 0.00608046 pF; B1 falls at 1 ns (Y rises), rises at 3 ns (Y falls)
xa ay aa1 aa2 ab1 VDD VSS sg13g2_a21oi_2
cya ay 0 24.32184f
vb1a ab1 0 pwl(0 1.2 1n 1.2 1.1n 0 3n 0 3.1n 1.2)
va1a aa1 0 dc 0
va2a aa2 0 dc 0

* o21ai_1: load 4 x A1 0.00337156 pF; B1 rises at 1 ns (Y falls), falls at 3 ns (Y rises)
xo oy oa1 oa2 ob1 VDD VSS sg13g2_o21ai_1
cyo oy 0 13.48624f
vb1o ob1 0 pwl(0 0 1n 0 1.1n 1.2 3n 1.2 3.1n 0)
va1o oa1 0 dc 0
va2o oa2 0 dc 0

.control
* one transient per side state
* a21oi_2 A1A2=01, o21ai_1 A1A2=10
alter va1a dc=0
alter va2a dc=1.2
alter va1o dc=1.2
alter va2o dc=0
tran 1p 5n 0 2p
meas tran d_ar trig v(ab1) val=0.6 fall=1 targ v(ay) val=0.6 rise=1
meas tran d_af trig v(ab1) val=0.6 rise=1 targ v(ay) val=0.6 fall=1
meas tran d_of trig v(ob1) val=0.6 rise=1 targ v(oy) val=0.6 fall=1
meas tran d_or trig v(ob1) val=0.6 fall=1 targ v(oy) val=0.6 rise=1
let p = d_ar * 1e12
echo result a21oi_2 B1 fall Y rise A1A2 01 $&p ps
let p = d_af * 1e12
echo result a21oi_2 B1 rise Y fall A1A2 01 $&p ps
let p = d_of * 1e12
echo result o21ai_1 B1 rise Y fall A1A2 10 $&p ps
let p = d_or * 1e12
echo result o21ai_1 B1 fall Y rise A1A2 10 $&p ps
destroy all
* a21oi_2 A1A2=10, o21ai_1 A1A2=01
alter va1a dc=1.2
alter va2a dc=0
alter va1o dc=0
alter va2o dc=1.2
tran 1p 5n 0 2p
meas tran d_ar trig v(ab1) val=0.6 fall=1 targ v(ay) val=0.6 rise=1
meas tran d_af trig v(ab1) val=0.6 rise=1 targ v(ay) val=0.6 fall=1
meas tran d_of trig v(ob1) val=0.6 rise=1 targ v(oy) val=0.6 fall=1
meas tran d_or trig v(ob1) val=0.6 fall=1 targ v(oy) val=0.6 rise=1
let p = d_ar * 1e12
echo result a21oi_2 B1 fall Y rise A1A2 10 $&p ps
let p = d_af * 1e12
echo result a21oi_2 B1 rise Y fall A1A2 10 $&p ps
let p = d_of * 1e12
echo result o21ai_1 B1 rise Y fall A1A2 01 $&p ps
let p = d_or * 1e12
echo result o21ai_1 B1 fall Y rise A1A2 01 $&p ps
destroy all
* a21oi_2 A1A2=00, o21ai_1 A1A2=11
alter va1a dc=0
alter va2a dc=0
alter va1o dc=1.2
alter va2o dc=1.2
tran 1p 5n 0 2p
meas tran d_ar trig v(ab1) val=0.6 fall=1 targ v(ay) val=0.6 rise=1
meas tran d_af trig v(ab1) val=0.6 rise=1 targ v(ay) val=0.6 fall=1
meas tran d_of trig v(ob1) val=0.6 rise=1 targ v(oy) val=0.6 fall=1
meas tran d_or trig v(ob1) val=0.6 fall=1 targ v(oy) val=0.6 rise=1
let p = d_ar * 1e12
echo result a21oi_2 B1 fall Y rise A1A2 00 $&p ps
let p = d_af * 1e12
echo result a21oi_2 B1 rise Y fall A1A2 00 $&p ps
let p = d_of * 1e12
echo result o21ai_1 B1 rise Y fall A1A2 11 $&p ps
let p = d_or * 1e12
echo result o21ai_1 B1 fall Y rise A1A2 11 $&p ps
destroy all
.endc
.end

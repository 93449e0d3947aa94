nentap settling
.param sel=0 force=0 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

* 2 V step at the pad, up then down, 10 ns edges
vstep step 0 pulse(0.25 1.25 5u 10n 10n 15u 40u)
rstep step node0 5k
cload pad 0 50p

.control
alter vnode0 dc = 0.25
alter rnode0 r = 1e12
save pad
tran 10n 35u 0 50n
wrdata settling.txt v(pad)
meas tran rise_final find v(pad) at=19.9u
meas tran fall_final find v(pad) at=34.9u
let rise_error = abs(v(pad) - rise_final)
let fall_error = abs(v(pad) - fall_final)
meas tran rise_end when rise_error=0.02 cross=last from=5u to=19.9u
meas tran fall_end when fall_error=0.02 cross=last from=20u to=34.9u
let rise_us = 1e6*(rise_end - 5u)
let fall_us = 1e6*(fall_end - 20.01u)
let settle_us = max(rise_us, fall_us)
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "settle_us = $&settle_us"
.endc
.end

nentap thd
.param sel=0 force=0 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

* 0.3 to 2.7 V at the pad, 10 kHz
vsine sine 0 sin(0.75 0.6 10k)
rsine sine node0 5k
rload pad mid 10k
vmid mid 0 {vdd/2}
cload pad 0 50p

.control
alter rnode0 r = 1e12
save pad
tran 20n 500u 90u 100n
wrdata thd.txt v(pad)
meas tran pad_min min v(pad) from=100u
meas tran pad_max max v(pad) from=100u
echo "pad_min_v = $&pad_min"
echo "pad_max_v = $&pad_max"
.endc
.end

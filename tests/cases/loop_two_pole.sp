* linear loop of two poles, 55.5 deg margin

* first stage, 60 dB with its pole at 265 Hz
g1 0 o1 fb 0 1m
r1 o1 0 1meg
c1 o1 0 600p

* second stage, 14 dB into vr, whose pole at 1.59 MHz includes the load's 1.5 pF
g2 vr 0 o1 0 100u
r2 vr 0 50k
c2 vr 0 0.5p
cfb fb 0 1.5p

* probe between the driving side vr and the load side fb
vinj fb vr dc 0 ac 1
iinj 0 vr dc 0 ac 0

.control
set num_threads=1
op
* inject a voltage, then a current
ac dec 40 1 1g
wrdata loop_v.txt v(vr) v(fb) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1 1g
wrdata loop_i.txt v(vr) v(fb) i(vinj)
.endc
.end

elmore form against a distributed strap, 0.7 kohm driver, 1.8 kohm and 180 fF line

* twenty picosecond ramp from 0 to 1.8 V
vin in 0 pwl(0 0 10p 0 30p 1.8)

* distributed line, 100 T sections of 18 ohm and 1.8 fF
.subckt section a b
r1 a m 9
r2 m b 9
c1 m 0 1.8f
.ends

.subckt ten a b
x1 a n1 section
x2 n1 n2 section
x3 n2 n3 section
x4 n3 n4 section
x5 n4 n5 section
x6 n5 n6 section
x7 n6 n7 section
x8 n7 n8 section
x9 n8 n9 section
x10 n9 b section
.ends

rdrive_line in near 700
x1 near l1 ten
x2 l1 l2 ten
x3 l2 l3 ten
x4 l3 l4 ten
x5 l4 l5 ten
x6 l5 l6 ten
x7 l6 l7 ten
x8 l7 l8 ten
x9 l8 l9 ten
x10 l9 far ten

* elmore form, total capacitance at the driver and one 162 ps pole at the load
rdrive_elmore in near_elmore 700
cnear near_elmore 0 180f
epole pole_in 0 near_elmore 0 1
rpole pole_in far_elmore 1k
cpole far_elmore 0 162f

.options noinit

* fifty percent delays at the far end
.control
set num_threads=1
tran 0.1p 2n 0 0.2p
meas tran delay_line trig v(in) val=0.9 rise=1 targ v(far) val=0.9 rise=1
meas tran delay_elmore trig v(in) val=0.9 rise=1 targ v(far_elmore) val=0.9 rise=1
let error_percent = 100 * (delay_elmore - delay_line) / delay_line
print error_percent
.endc

.end

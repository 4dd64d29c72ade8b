* tlp: stepped 100 ns transmission-line pulses into the unpowered rail
.include ../cells/gomrail.spice

.param rise=10n width=100n period=4u
.param t_end={10*period}

* LINE
* Each source adds one pulse at 50 Ohm times its level, the current into a short.
vl1 src l1 pulse(0 {50*0.1} {0*period+100n} {rise} {rise} {width})
vl2 l1 l2 pulse(0 {50*0.2} {1*period+100n} {rise} {rise} {width})
vl3 l2 l3 pulse(0 {50*0.4} {2*period+100n} {rise} {rise} {width})
vl4 l3 l4 pulse(0 {50*0.7} {3*period+100n} {rise} {rise} {width})
vl5 l4 l5 pulse(0 {50*1.0} {4*period+100n} {rise} {rise} {width})
vl6 l5 l6 pulse(0 {50*1.3} {5*period+100n} {rise} {rise} {width})
vl7 l6 l7 pulse(0 {50*1.6} {6*period+100n} {rise} {rise} {width})
vl8 l7 l8 pulse(0 {50*2.0} {7*period+100n} {rise} {rise} {width})
vl9 l8 l9 pulse(0 {50*2.3} {8*period+100n} {rise} {rise} {width})
vl10 l9 0 pulse(0 {50*2.6} {9*period+100n} {rise} {rise} {width})
rline src nl 50
vsense nl pad 0
rbus pad vddh 0.5

xdut vddh 0 gomrail

* at most 1 ns a step, so ringing shows
.tran 0.1n {t_end} 0 1n uic

.control
set num_threads=1
run
wrdata tlp.dat v(src) v(pad) i(vsense) v(xdut.drv)
.endc
.end

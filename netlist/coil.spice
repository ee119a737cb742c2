* Tank coil: differential pi model, centre tap at the middle
.subckt coil p n ct

* coupled halves, 0.4 nH each with k = 0.5, give 1.2 nH across p and n
lhalf_p p mid_p 0.4n
lhalf_n mid_n n 0.4n
kcoil lhalf_p lhalf_n 0.5

* series loss, rising with temperature so Q falls from 12 at -40 C to 10 at 125 C
rloss_p mid_p ct rcoil_metal r=1.60
rloss_n mid_n ct rcoil_metal r=1.60
.model rcoil_metal r tc1=0.00112 tnom=27

* each end: oxide to substrate, then substrate loss
cox_p p sub_p 20f
rsub_p sub_p 0 100
cox_n n sub_n 20f
rsub_n sub_n 0 100

.ends coil

.subckt comparator inp inn thp thn strobe strobe_b out avdd dvdd vss

* strobe_b is not needed here and is left unconnected

* tail
xmt s strobe vss vss sg13_hv_nmos w=2u l=0.45u ; fast enough pull-down, still small

* signal and threshold pairs
* the p side wins when (inp-inn) > (thp-thn)
xm1 p inp s vss sg13_hv_nmos w=1u l=0.45u ; small for kickback, offset is within budget
xm3 p thn s vss sg13_hv_nmos w=1u l=0.45u ; matches xm1 so the threshold is the tap difference
xm2 q inn s vss sg13_hv_nmos w=1u l=0.45u ; small for kickback, offset is within budget
xm4 q thp s vss sg13_hv_nmos w=1u l=0.45u ; matches xm2

* regenerative latch
xm5 x y p vss sg13_hv_nmos w=1u l=0.45u ; regeneration, not in the offset path first order
xm6 y x q vss sg13_hv_nmos w=1u l=0.45u ; matches xm5
xm7 x y avdd avdd sg13_hv_pmos w=1u l=0.4u ; regeneration
xm8 y x avdd avdd sg13_hv_pmos w=1u l=0.4u ; matches xm7

* precharge
xm9 x strobe avdd avdd sg13_hv_pmos w=0.5u l=0.4u ; resets x within the low half of the phase
xm10 y strobe avdd avdd sg13_hv_pmos w=0.5u l=0.4u ; matches xm9
xm11 p strobe avdd avdd sg13_hv_pmos w=0.5u l=0.4u ; clears p and q so no decision is remembered
xm12 q strobe avdd avdd sg13_hv_pmos w=0.5u l=0.4u ; matches xm11

* latch buffers
* nmos-heavy so that the common dip of x and y never sets both
xm13 xi x vss vss sg13_hv_nmos w=1u l=0.45u ; low switching point
xm14 xi x avdd avdd sg13_hv_pmos w=0.5u l=0.4u ; enough to drive the set devices
xm15 yi y vss vss sg13_hv_nmos w=1u l=0.45u ; low switching point
xm16 yi y avdd avdd sg13_hv_pmos w=0.5u l=0.4u ; matches xm14

* set and reset on dvdd
* the set devices are nmos followers with avdd on the gate, so out reaches dvdd even at 1.08 V
xm17 dvdd xi out vss sg13_hv_nmos w=1u l=0.45u ; 3 V of gate drive sets out quickly
xm18 out yi vss vss sg13_hv_nmos w=1u l=0.45u ; resets out
xm19 dvdd yi outb vss sg13_hv_nmos w=1u l=0.45u ; mirror of xm17 for the complement
xm20 outb xi vss vss sg13_hv_nmos w=1u l=0.45u ; matches xm18

* keeper
* weak enough for set and reset to overpower, it only holds out between strobes
xm21 out outb vss vss sg13_hv_nmos w=0.3u l=2u ; weak hold
xm22 out outb dvdd dvdd sg13_hv_pmos w=0.3u l=2u ; weak hold
xm23 outb out vss vss sg13_hv_nmos w=0.3u l=2u ; weak hold
xm24 outb out dvdd dvdd sg13_hv_pmos w=0.3u l=2u ; weak hold

* wire loads
cw_p p 0 2f
cw_q q 0 2f
cw_x x 0 3f
cw_y y 0 3f
cw_out out 0 10f
cw_outb outb 0 3f

.ends comparator

* Known-answer loops for Tian's method
* ----------------------------------------------------------------------------
* loop_gain_rc.sp     Two one-pole transconductance loops
* ----------------------------------------------------------------------------
* pos: 0.5 uS into 1 Meg || 4 Meg, 20 pF, so +0.4 at DC and 9.947 kHz
* neg: 1.875 uS back into 1 Meg || 4 Meg, 2 pF, so -1.5 at DC and 99.47 kHz

* ---- positive loop -------------------------------------------------------------
gp   0 xp yp 0 0.5u
rxp  xp 0 1meg
cxp  xp 0 10p
ryp  yp 0 4meg
cyp  yp 0 10p
vpp  xp yp dc 0 ac 0
ipp  0  xp dc 0 ac 0

* ---- negative loop -------------------------------------------------------------
* The drive here is on the y side and the source's + node is on the load side,
* the opposite of the positive loop, to show the figures do not follow the probe's direction.
gn   yn 0 xn 0 1.875u
rxn  xn 0 1meg
cxn  xn 0 1p
ryn  yn 0 4meg
cyn  yn 0 1p
vpn  xn yn dc 0 ac 0
ipn  0  xn dc 0 ac 0

.control
op
let conducting = 1
print conducting > loop_gain_op.txt

alter @vpp[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_pos_v.dat v(xp) i(vpp)
alter @vpp[acmag] = 0
alter @ipp[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_pos_i.dat v(xp) i(vpp)
alter @ipp[acmag] = 0

alter @vpn[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_neg_v.dat v(xn) i(vpn)
alter @vpn[acmag] = 0
alter @ipn[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_neg_i.dat v(xn) i(vpn)
.endc
.end

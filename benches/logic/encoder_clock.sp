Glevo encoder clock against the latch clock at one corner
* The clock buffer with the top level's wire loads and the comparator bank on latch.

.include corner.sp
.include ../../cells/glevo_clock_buffer.spice
.include ../../cells/glevo_comparator.spice
.include ../blocks/track_hold_bank.sp

.param period=4n
.param h={period/2}
.csparam supply={supply}

vavdd avdd 0 {supply}
vavss avss 0 0
ven en 0 {supply}

vclock clock_source 0 pulse(0 {supply} {h} 100p 100p {h-100p} {period})
rclock clock_source clk 50
xclocks clk en trk trkb latch cancel eclk pd pdb avdd avss glevo_clock_buffer

* wire loads of the top level
cwire_trk trk avss 15f
cwire_trkb trkb avss 15f
cwire_latch latch avss 60f
cwire_cancel cancel avss 60f
cwire_pd pd avss 60f
cwire_pdb pdb avss 60f
cwire_eclk eclk avss 20f
* six dfrtp_1 clock pins of the synthesised encoder, 1.8 fF each at tt
cencoder_clock eclk avss 11f

* held input at mid-scale, from the 50 ohm source onto the hold capacitance
vheld held_source 0 1.2
rheld held_source vhold 50
cheld vhold avss 1p
xbank vhold latch cancel pd pdb avdd avss track_hold_bank

.tran 5p {6*period}

.control
save v(clk) v(eclk) v(latch)
run
let half = supply/2
meas tran clk_up when v(clk)=$&half rise=4
meas tran eclk_up when v(eclk)=$&half rise=1 td=$&clk_up
meas tran latch_up when v(latch)=$&half rise=1 td=$&clk_up
let eclk_ns = 1e9*(eclk_up - clk_up)
let latch_ns = 1e9*(latch_up - clk_up)
let skew_ns = 1e9*(latch_up - eclk_up)
echo "eclk_rise_ns $&eclk_ns latch_rise_ns $&latch_ns latch_after_eclk_ns $&skew_ns"
.endc

.end

* Glevo track-and-hold, bootstrapped CMOS gate onto a MIM hold capacitor

.subckt glevo_track_hold vin vhold trk trkb avdd avss

* sampling switch
* The nfets with body node bot sit in one isolated p-well (deep n-well on avdd). bot follows vin
* in track and goes to avss in hold, so the gate at vin + avdd never sees more than avdd to the
* well, and the channel has no body effect while it conducts.
* 8/0.15 gives about 100 ohm at typical and 120 ohm at fast_hot with the boosted Vgs
xmain vin gate vhold bot sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
* kept small, since its channel charge at 1.5 V is the one signal-dependent pedestal left
xside vin trkb vhold avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* hold capacitor
* 22.21 um square with the kit's 0.15 um edge growth gives 1.0 pF. With the 15 comparator inputs
* the node holds about 1.6 pF, which keeps the pedestal and the comparator kick near two thirds of
* what 0.5 pF gave, and still settles in 0.25 ns through the switch and the 50 ohm source.
xhold vhold avss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* pedestal compensation
* xmain's channel charge and gate feedthrough, and the comparators' kick, leave vhold about 14 mV
* low at typical. trkd rises 0.15 to 0.3 ns after the instant, once the switch is off, and puts
* about 14 fF x avdd back on vhold.
xpedestal vhold trkd sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* boost capacitor
* 0.30 pF against about 45 fF on the gate node keeps 87% of avdd across the channel
xboost top bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* the pfets on top share an n-well tied to top, which reaches vin + avdd
* xcharge is 6 um, because at 2 um top ended a slow_cold hold phase 0.1 V short of avdd at
* 250 MS/s and 0.3 V short at 400 MS/s
xcharge top gate avdd top sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xconnect gate pass top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* body on bot, in the isolated p-well
xlift vin gate bot bot sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* connect pfet gate
* xstart pulls pass to bot when track begins, then xfollow (body on bot, isolated p-well)
* holds it there while bot rises with vin
xstart pass trk bot avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xfollow pass gate bot bot sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xstop pass trk avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 20 fF keeps the trk edge, coupled through xstart and xstop, from lifting pass far above avdd
xpassfilter pass avss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate discharge
* The cascode has its own isolated p-well with body on cas. The pull-up of cas holds it at avdd
* in track, so the cascode sees only vin from drain to source and to body.
* The discharge carries the boost cap's top plate down with the gate until xconnect lets go, about
* 0.35 pF, so it is wide enough to close the channel about 0.1 ns after trkb at every corner. The
* cascode is twice as wide again, so cas stays high while the gate falls and the cascode
* drain-source voltage stays under 1.98 V.
xcascode gate avdd cas cas sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16
xdischarge cas trkb avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* The pull-up is two pfets in series. xcasearly on trkb lets go as xdischarge turns on, so the
* two never fight at the sampling edge. xcaslift on trkd keeps cas off avdd at track start until
* the floor has let go of bot, since the cascode would otherwise pull the gate up from avdd while
* xlift and xfloor join vin to avss.
xcasearly caspull trkb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xcaslift cas trkd caspull avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 20 fF damps the steps coupled from the gate through the cascode well and from trkb through
* xdischarge, which would take cas and the gate below avss at track start
xcasfilter cas avss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* floor of bot in hold
* on trkd, so bot is pulled down only after the gate is low and vin is not loaded through xlift
* while the switch is on
xfloor bot trkd avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16

* floor delay
* Two stages, slow only on the edge that starts hold, give trkd about 0.25 ns after the sampling
* edge at typical, and release the floor within about 0.1 ns of track start, so bot lifts early
* and the track phase is not cut short. delay1 carries 10 fF, because a bare minimum stage driven
* by a faster edge overshot the rail by 0.12 V at fast_hot through its own gate-drain overlap.
xdl1p delay1 trkb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdl1n delay1 trkb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xdl1c delay1 avss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
* drives xfloor and xcaslift
xdl2p trkd delay1 avdd avdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.88 ps=7.88
xdl2n trkd delay1 avss avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52

.ends glevo_track_hold

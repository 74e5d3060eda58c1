.subckt fast_restore vdd vss vbn vcm out fb gp gn
* BIAS
xmbias1 pbias vbn pbias_foot vss sg13_lv_nmos w=0.5u l=10u ; 1/40 of a vbn unit, 10 nA
xmbias2 pbias_foot vbn vss vss sg13_lv_nmos w=0.5u l=10u ; the only gates on vbn: the drain below is quiet
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ; PMOS reference, weak inversion at 10 nA
xmnfeed nbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ; 10 nA into the local NMOS reference
xmnbias nbias nbias vss vss sg13_lv_nmos w=1u l=4u
xcpbias pbias vdd cap_cmim w=20u l=20u ; 0.6 pF, absorbs kicks from the starved stages
xcnbias nbias vss cap_cmim w=20u l=20u
xmleakfeed leak_bias pbias vdd vdd sg13_lv_pmos w=0.3u l=7u ; 0.65 to 1.2 nA over corners
xmleakref leak_bias leak_bias vss vss sg13_hv_nmos w=3u l=10u ng=6 ; six leak units in parallel; thick oxide: a thin unit at 100 pA sits at 4 mV at fast_hot, out of saturation
xcleakbias leak_bias vss cap_cmim w=14u l=14u ; 0.3 pF

* LOW-SIDE OVERLOAD DETECTOR
* Common gate on a copy of out shifted up by a follower: the pair outruns its 1 nA load once
* out falls below 85 to 125 mV; the clipped output lies at 15 to 41 mV and the largest
* in-range signal at 183 mV. Out drives only the follower's gate, because a current into out
* that is exponential in out stalls the operating point of slow_cold samples whose
* pseudo-resistors pass 1e16 Ohm.
xmlowfeed low_ref pbias vdd vdd sg13_lv_pmos w=1u l=1u ; 10 nA
xmlowref low_ref low_ref low_base vss sg13_lv_nmos w=1u l=1u ; thin oxide, so that the stack fits under 1.08 V
xmlowbase vss vss low_base low_base sg13_hv_pmos w=10u l=0.5u ng=2 ; vss shifted by the follower drop of xmlowshift
xmlowshiftfeed low_shift pbias vdd vdd sg13_lv_pmos w=1u l=1u ; 10 nA, as in xmlowbase
xmlowshift vss out low_shift low_shift sg13_hv_pmos w=10u l=0.5u ng=2 ; thick oxide: no gate current into out
xmlow low_sense low_ref low_shift vss sg13_lv_nmos w=2u l=1u ng=2 ; two units of the reference
xmlowload low_sense pbias vdd vdd sg13_lv_pmos w=0.3u l=7u ; 1 nA
xclowsense low_sense vss cap_cmim w=26u l=26u ; 1 pF
xmlowipl low_up pbias vdd vdd sg13_lv_pmos w=0.3u l=3u ; 1.8 nA
xmlowip low_overload low_sense low_up vdd sg13_lv_pmos w=0.3u l=1u ; low_sense falls only to out plus a follower drop
xmlowsink1 low_overload nbias low_sink_1 vss sg13_lv_nmos w=0.3u l=10u ; 0.8 nA, outrun by xmlowipl
xmlowsink2 low_sink_1 nbias low_sink_2 vss sg13_lv_nmos w=0.3u l=10u
xmlowsink3 low_sink_2 nbias vss vss sg13_lv_nmos w=0.3u l=10u
xclowoverload low_overload vss cap_cmim w=26u l=26u

* HIGH-SIDE OVERLOAD DETECTOR
* The same pair in PMOS against vdd trips 65 to 70 mV under vdd; the clipped output lies
* within 1 mV of vdd.
xmhigh high_overload pbias out vdd sg13_lv_pmos w=2u l=1u ng=2 ; two units of xmpbias
xmhighload1 high_overload nbias high_overload_foot vss sg13_lv_nmos w=0.3u l=7u ; 1 nA
xmhighload2 high_overload_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xchighoverload high_overload vss cap_cmim w=26u l=26u

* SUPPLY DETECTOR
* supply_low stays high until vdd passes a PMOS and an NMOS threshold at 1 nA: 0.70 V at tt,
* 0.89 V at slow_cold. At fast_hot the bias comes up later than that, and the timer starts with it.
xmsupplyref supply_sense supply_sense vdd vdd sg13_lv_pmos w=1u l=1u
xmsupplysink1 supply_sense nbias supply_sense_foot vss sg13_lv_nmos w=0.3u l=7u ; 1 nA
xmsupplysink2 supply_sense_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xmsupply supply_low supply_sense supply_limit vss sg13_hv_nmos w=1u l=1u
xmsupplylim supply_limit nbias vss vss sg13_lv_nmos w=0.3u l=7u ; 2 nA at most, so that supply_low slews like the other stages
xmsupplyload supply_low pbias vdd vdd sg13_lv_pmos w=0.3u l=7u ; 1 nA
xcsupplylow supply_low vss cap_cmim w=26u l=26u

* TIMER
* About 20 pA into 7.6 pF: the restore lasts 38 to 306 ms over corners after an overload
* sets in and after the supply detector lets go. At slow_cold the falling electrode step needs
* 250 ms of it, because S1 slews gp back up on 0.1 nA.
xmtimer1 vdd pbias timer_1 vdd sg13_lv_pmos w=0.15u l=10u ; eight in series, 1/530 of xmpbias
xmtimer2 timer_1 pbias timer_2 vdd sg13_lv_pmos w=0.15u l=10u
xmtimer3 timer_2 pbias timer_3 vdd sg13_lv_pmos w=0.15u l=10u
xmtimer4 timer_3 pbias timer_4 vdd sg13_lv_pmos w=0.15u l=10u
xmtimer5 timer_4 pbias timer_5 vdd sg13_lv_pmos w=0.15u l=10u
xmtimer6 timer_5 pbias timer_6 vdd sg13_lv_pmos w=0.15u l=10u
xmtimer7 timer_6 pbias timer_7 vdd sg13_lv_pmos w=0.15u l=10u
xmtimer8 timer_7 pbias timer vdd sg13_lv_pmos w=0.15u l=10u
xctimer timer vss cap_cmim w=71u l=71u ; 7.6 pF
xmclearonset timer onset_kick timer_clear vss sg13_hv_nmos w=0.3u l=2u ; thick oxide: 0.1 pA off at fast_hot
xmclearagain timer release_kick timer_again vss sg13_hv_nmos w=0.3u l=2u
xmclearstill timer_again overload timer_clear vss sg13_hv_nmos w=0.3u l=2u
xmclearsupply timer supply_low timer_clear vss sg13_hv_nmos w=0.3u l=2u
xmclear timer_clear nbias vss vss sg13_lv_nmos w=1u l=4u ; 10 nA, clears the timer in 0.4 ms
xmhold timer request timer_hold vdd sg13_hv_pmos w=0.3u l=1u ; 1 nA holds a run-out timer at vdd
xmholdl timer_hold pbias vdd vdd sg13_lv_pmos w=0.3u l=7u

* OVERLOAD EDGES
* The overload clears the timer only through 2 pF coupling capacitors, on its onset and, while
* it lasts, again on each release. A DC path from out into the timer closes a loop through the
* switches and the OTA that stalls the operating point of the 1e16 Ohm samples at slow_cold.
* Each kick node follows its rail-to-rail edge through 2 pF against a leak of 1/50 of the
* current that the edge drives through the capacitor: 24 pA against 1.2 nA at tt. Both come from
* pbias through lv PMOS, then the leak through thick NMOS units of one size, so the ratio holds
* at any skew of NMOS against PMOS and the kick reaches 99 % of vdd. The kick ends when request
* rises, once the timer is cleared, so no leak sets how long the clear lasts.
xmovpl overload_none_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmovp1 overload_none low_overload overload_none_mid overload_none_up sg13_lv_pmos w=0.3u l=1u
xmovp2 overload_none_mid high_overload overload_none_up overload_none_up sg13_lv_pmos w=0.3u l=1u
xmovn1 overload_none low_overload overload_none_down vss sg13_hv_nmos w=0.3u l=1u
xmovn2 overload_none high_overload overload_none_down vss sg13_hv_nmos w=0.3u l=1u
xmovnl1 overload_none_down nbias overload_none_foot vss sg13_lv_nmos w=0.3u l=7u
xmovnl2 overload_none_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcovnone overload_none vss cap_cmim w=26u l=26u
xmovip overload overload_none overload_up vdd sg13_lv_pmos w=0.3u l=1u
xmovipl overload_up pbias vdd vdd sg13_lv_pmos w=0.3u l=3u ; 1.8 nA into 3 pF with the kick
xmovin overload overload_none overload_down vss sg13_hv_nmos w=0.3u l=1u
xmovinl1 overload_down nbias overload_foot vss sg13_lv_nmos w=0.3u l=7u
xmovinl2 overload_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcoverload overload vss cap_cmim w=26u l=26u
xconset overload onset_kick cap_cmim w=36.5u l=36.5u ; 2 pF
xmonsetleak1 onset_kick leak_bias onset_leak_1 vss sg13_hv_nmos w=0.5u l=10u ; six units in series, 1/36 of xmleakfeed: 18 to 34 pA
xmonsetleak2 onset_leak_1 leak_bias onset_leak_2 vss sg13_hv_nmos w=0.5u l=10u
xmonsetleak3 onset_leak_2 leak_bias onset_leak_3 vss sg13_hv_nmos w=0.5u l=10u
xmonsetleak4 onset_leak_3 leak_bias onset_leak_4 vss sg13_hv_nmos w=0.5u l=10u
xmonsetleak5 onset_leak_4 leak_bias onset_leak_5 vss sg13_hv_nmos w=0.5u l=10u
xmonsetleak6 onset_leak_5 leak_bias vss vss sg13_hv_nmos w=0.5u l=10u
xmonsetreset onset_kick request onset_reset vss sg13_hv_nmos w=0.3u l=1u ; thick oxide: off against the leak at fast_hot
xmonsetresetl1 onset_reset nbias onset_reset_foot vss sg13_lv_nmos w=0.3u l=7u ; 1.4 to 3.7 nA empties a kick in 1 to 2 ms
xmonsetresetl2 onset_reset_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
* The release edge follows late, not request, so that the kick's reset on request is off
* before the edge comes. Once kicked, release_kick stays above 0.5 V for about 35 to 60 ms on
* its leak, and an overload in that time clears the timer.
xmrelip release_edge late release_up vdd sg13_lv_pmos w=0.3u l=1u
xmrelipl release_up pbias vdd vdd sg13_lv_pmos w=0.3u l=3u
xmrelin release_edge late release_down vss sg13_hv_nmos w=0.3u l=1u
xmrelinl1 release_down nbias release_foot vss sg13_lv_nmos w=0.3u l=7u
xmrelinl2 release_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcreleaseedge release_edge vss cap_cmim w=26u l=26u
xcrelease release_edge release_kick cap_cmim w=36.5u l=36.5u
xmrelleak1 release_kick leak_bias release_leak_1 vss sg13_hv_nmos w=0.5u l=10u
xmrelleak2 release_leak_1 leak_bias release_leak_2 vss sg13_hv_nmos w=0.5u l=10u
xmrelleak3 release_leak_2 leak_bias release_leak_3 vss sg13_hv_nmos w=0.5u l=10u
xmrelleak4 release_leak_3 leak_bias release_leak_4 vss sg13_hv_nmos w=0.5u l=10u
xmrelleak5 release_leak_4 leak_bias release_leak_5 vss sg13_hv_nmos w=0.5u l=10u
xmrelleak6 release_leak_5 leak_bias vss vss sg13_hv_nmos w=0.5u l=10u
* A reset sink of its own, since a shared one passed the onset kick into release_kick.
xmrelreset release_kick request release_reset vss sg13_hv_nmos w=0.3u l=1u
xmrelresetl1 release_reset nbias release_reset_foot vss sg13_lv_nmos w=0.3u l=7u
xmrelresetl2 release_reset_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u

* SEQUENCER
* Every stage is starved to about 1 nA into 1 pF, so that no node slews faster than about
* 1 V/ms and a stage gains at most 0.3 over one 10 us timestep. A stronger stage lets one
* Newton step of a long timestep throw a node tens of volts; the NaN that follows ends the
* transient with "timestep too small". Decks with this block keep tmax at 10 us.
xmreqp request timer request_up vdd sg13_hv_pmos w=0.3u l=1u ; thick-oxide gates on the timer
xmreqpl request_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmreqn request timer request_down vss sg13_hv_nmos w=0.3u l=1u
xmreqnl1 request_down nbias request_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmreqnl2 request_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcrequest request vss cap_cmim w=26u l=26u
xmd1p delay_1 request delay_1_up vdd sg13_lv_pmos w=0.3u l=1u
xmd1pl delay_1_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmd1n delay_1 request delay_1_down vss sg13_hv_nmos w=0.3u l=1u
xmd1nl1 delay_1_down nbias delay_1_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmd1nl2 delay_1_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcdelay1 delay_1 vss cap_cmim w=26u l=26u
xmd2p delay_2 delay_1 delay_2_up vdd sg13_lv_pmos w=0.3u l=1u
xmd2pl delay_2_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmd2n delay_2 delay_1 delay_2_down vss sg13_hv_nmos w=0.3u l=1u
xmd2nl1 delay_2_down nbias delay_2_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmd2nl2 delay_2_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcdelay2 delay_2 vss cap_cmim w=26u l=26u
xmd3p clamp delay_2 clamp_up vdd sg13_lv_pmos w=0.3u l=1u
xmd3pl clamp_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmd3n clamp delay_2 clamp_down vss sg13_hv_nmos w=0.3u l=1u
xmd3nl1 clamp_down nbias clamp_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmd3nl2 clamp_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcclamp clamp vss cap_cmim w=26u l=26u
xmd4p late clamp late_up vdd sg13_lv_pmos w=0.3u l=1u
xmd4pl late_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmd4n late clamp late_down vss sg13_hv_nmos w=0.3u l=1u
xmd4nl1 late_down nbias late_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmd4nl2 late_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xclate late vss cap_cmim w=26u l=26u
xmd5p late_delayed release_edge late_delayed_up vdd sg13_lv_pmos w=0.3u l=1u
xmd5pl late_delayed_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmd5n late_delayed release_edge late_delayed_down vss sg13_hv_nmos w=0.3u l=1u
xmd5nl1 late_delayed_down nbias late_delayed_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmd5nl2 late_delayed_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xclatedelayed late_delayed vss cap_cmim w=26u l=26u

* ON LEVEL OF THE PMOS SWITCHES
* A replica of the switch sets the closed gate, so that the closed switch is UT over a fixed
* current: 90 MOhm at tt, 44 MOhm at fast_hot (switch bench, source at vcm, 1 mV across, from the
* settled current). The follower loop that S2 closes has 6 deg of phase margin near 1 MOhm and
* 57 deg at 40 MOhm (59 deg at fast_hot with fb from a 10 nA source follower), and the gate on vss
* would give 0.9 MOhm at tt. At slow_cold, vcm at 0.35 V, the replica's gate rests near vss and the
* switch is 412 MOhm, 12.4 ms with Cin against a 306 ms pulse.
xmonref switch_on switch_on vcm vcm sg13_hv_pmos w=40u l=0.4u ng=10 ; five xms1, so that xms1 passes 1/5 of the sink current
xmonsink1 switch_on nbias switch_on_foot vss sg13_lv_nmos w=0.15u l=10u ; 1.4 nA at tt, 3.3 nA at fast_hot
xmonsink2 switch_on_foot nbias vss vss sg13_lv_nmos w=0.15u l=10u
xcon switch_on vss cap_cmim w=58u l=58u ; 5 pF takes the gate charge of the switches
* The replica draws 1.4 to 3.3 nA from vcm, a 10 nA follower's output, which moved vcm 4 mV at tt
* and 10 mV at fast_hot against fb's matched follower, and out as far from vref. A twin draws the
* same from fb.
xmfbref fb_replica fb_replica fb fb sg13_hv_pmos w=40u l=0.4u ng=10 ; twin of xmonref
xmfbsink1 fb_replica nbias fb_replica_foot vss sg13_lv_nmos w=0.15u l=10u ; twin of xmonsink1
xmfbsink2 fb_replica_foot nbias vss vss sg13_lv_nmos w=0.15u l=10u
xcfbreplica fb_replica vss cap_cmim w=26u l=26u ; 1 pF, so that fb_replica slews like the stages

* SWITCH DRIVERS
* The switches close in the order S1 and S2a, then the clamp opens, then S2b closes,
* and open in the reverse order, so that fb never drives vcm and the follower never
* closes through a weak S2a.
xmgatepl switch_gate_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmgatep1 switch_gate request switch_gate_mid switch_gate_up sg13_lv_pmos w=0.3u l=1u
xmgatep2 switch_gate_mid late switch_gate_top switch_gate_up sg13_lv_pmos w=0.3u l=1u
* The pull-up waits for late_delayed, two stages after late, so that it never drives the falling
* late chain: that current went into switch_on, cut the replica's draw from vcm by 0.6 nA as S1
* opened, and left gp 0.2 mV off, a release step of 5.8 mV at fast_hot with vcm from a 10 nA
* follower.
xmgatep3 switch_gate_top late_delayed switch_gate_up switch_gate_up sg13_lv_pmos w=0.3u l=1u
xmgaten1a switch_gate request switch_gate_low1 vss sg13_hv_nmos w=0.3u l=10u ; 20 um in all, so that switch_gate falls slowly
xmgaten1b switch_gate_low1 request switch_on vss sg13_hv_nmos w=0.3u l=10u
xmgaten2a switch_gate late switch_gate_low2 vss sg13_hv_nmos w=0.3u l=10u
xmgaten2b switch_gate_low2 late switch_on vss sg13_hv_nmos w=0.3u l=10u
xcgate switch_gate vss cap_cmim w=18u l=18u ; 0.5 pF
xmbridgepl bridge_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmbridgep1 bridge_bar request bridge_up vdd sg13_lv_pmos w=0.3u l=1u
xmbridgep2 bridge_bar late bridge_up vdd sg13_lv_pmos w=0.3u l=1u
xmbridgen1 bridge_bar request bridge_mid vss sg13_hv_nmos w=0.3u l=1u
xmbridgen2 bridge_mid late bridge_down vss sg13_hv_nmos w=0.3u l=1u
xmbridgenl1 bridge_down nbias bridge_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmbridgenl2 bridge_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcbridgebar bridge_bar vss cap_cmim w=26u l=26u
xmbgp bridge bridge_bar bridge_gate_up vdd sg13_lv_pmos w=0.3u l=1u
xmbgpl bridge_gate_up pbias vdd vdd sg13_lv_pmos w=0.3u l=7u
xmbgn bridge bridge_bar bridge_gate_down vss sg13_hv_nmos w=0.3u l=1u
xmbgnl1 bridge_gate_down nbias bridge_gate_down_foot vss sg13_lv_nmos w=0.3u l=7u
xmbgnl2 bridge_gate_down_foot nbias vss vss sg13_lv_nmos w=0.3u l=7u
xcbridge bridge vss cap_cmim w=26u l=26u

* SWITCHES
* No n+ diffusion touches gp or gn: a junction to the substrate there leaks 24 aA at ss, 0 C,
* 0.24 V against a 1e16 Ohm pseudo-resistor. Each PMOS sits in a well at the potential of
* its node, so the junction on gp or gn sees no bias. S2a's well is on vcm, where the open
* switch's middle node sits through the clamp: on middle, a well that only off devices define
* while Newton iterates, the operating point of 6 of 30 fast_hot mismatch samples was not found.
xms1 gp switch_gate vcm vcm sg13_hv_pmos w=8u l=0.4u ng=2 ; S1, drain on gp shares one diffusion
xms2a gn switch_gate middle vcm sg13_hv_pmos w=8u l=0.4u ng=2 ; S2a, twin of S1 so that their charges cancel at out
xms2b middle bridge fb vss sg13_hv_nmos w=0.3u l=0.45u ; S2b, MOhm beside S2a, minimum charge
xms2c middle clamp vcm vss sg13_hv_nmos w=0.3u l=0.45u ; clamp holds middle at vcm while open
.ends

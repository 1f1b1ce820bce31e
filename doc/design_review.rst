Design review
=============

Before any design work, readers who had only the requirements and the architecture of the ring VCO worked concrete cases through it and reported the faults they could show. A second reading of the architecture added cases 11 and 12. After the first block was built, a reader with the requirements, the architecture and a note of the changes worked cases through the block on the schematic and added cases 13 to 17. The start-up repair added cases 18 and 19 from our own runs, and a reader with the requirements, the architecture and a note of that change added cases 20 to 29. That reader ran small models of their own (ideal OTA, 3 fF of wiring per ring node) and no extracted netlist. The window study changed the stage and the OTA. A reader with the requirements, the architecture and a note of that change added cases 30 to 37, from schematic decks of their own (ideal V-to-I for the ring, the changed OTA with an ideal 20 uA tail, 3 fF of wiring per ring node, 30 fixed seeds for mismatch), and cases 38 and 39 come from our own runs. The sizing step added cases 40, 41 and 46 from our own runs, and a reader with the requirements, the architecture and a note of the sizing (tables, prediction, search and choice) added cases 42 to 45 from decks of their own (the ring with an ideal op-amp V-to-I, 2.5 fF per ring node, no extraction). The prediction check added case 47 from our own runs, and a reader with the requirements, the architecture and a note of the prediction and its check added cases 48 to 52, from decks of their own (a ring of the block's stages with ideal diode bias at VCTRL / RDEG, no OTA, wiring lumped on each ring node) and from reasoning. A second reader with a note of the changes that followed (the post-layout table, the weighting of coupling, the floorplan view and the exact pending rows) added cases 53 to 57, from decks of their own on a copy of the extracted netlist (its own tune deck at ss_cold and VC_HI and at ff_hot and VC_LO, with the wiring changed) and from reasoning. A third reader with a note of the per-finger devices of the post-layout table added cases 58 and 59, from a ring of their own like the table's and from the extracted netlist with its wiring changed. The review of the shared starved rail with two bands, before the rail study, found cases 60 to 62. The rail study added cases 63 to 65 from our own runs, and a reader with the requirements, the architecture and a note of the study's changes added cases 66 to 78, from decks of their own on the chosen candidate of run g7 (schematic, 2.5 fF per ring node, about 28 CPU-minutes, no ring, loop or step bench as emitted, no extraction). The layout and signoff of the shared-rail block added cases 79 to 81 and 83 to 85 from a reader with the requirements, the architecture and a note of that change, who ran decks of their own on the schematic and on the extracted netlist (about 22 CPU-minutes, no Monte Carlo, no ring or loop bench as emitted), and cases 82 and 86 to 88 come from our own runs. Cases 1 to 59 concern the per-stage starved block (``doc/starved_ring.md``), which is no longer laid out: where their cover names a bench after extraction, that bench now runs on the shared-rail block. The table keeps every finding, the fix, and the test or run that covers it today. "Not yet built" means that the part that carries the fix does not exist yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An NMOS V-to-I with its source on RDEG starts conducting at its threshold, which is highest at ss_cold and lowest at ff_hot. No VC_LO makes ss_cold oscillate while ff_hot stays at or below 1.0 GHz.
     - high
     - An OTA forces VCTRL across RDEG, so the current is VCTRL / RDEG with no threshold in it. The control range is 0.12 V to 0.42 V, inside 0.1 V to 1.0 V, 0.3 V wide, with VC_HI 3.5 times VC_LO (checked by the design reader).
     - Tune bench at all five corners (rows tuning_low, tuning_high). The loop and start benches hold the loop and the start at VC_LO, mid-range and VC_HI. ``abode size`` prints the window test of every candidate and lists it in the shortfall table (``tests/test_predict.py`` holds the worst corner of each end in both orders).
   * - 2
     - At the 1.08 V corners the V-to-I device sits at the edge of saturation, RDEG is about 12 % above its typical value and the body effect is ignored, so the predicted f_high at ss_hot is more than 10 % high.
     - high
     - RDEG per corner from the kit's resistor files, a VSB axis in the tables, a 50 mV saturation margin for MPV, MPS and MNS, and the prediction check on all 11 points.
     - RDEG per corner and the VSB axis are built. ``abode lut`` compares RDEG from the kit's files with an ngspice operating point, and drain current and gm at VSB 0.2 V with a direct operating point, at all five corners (Lookup tables, section Checks). ``tests/test_kit.py`` holds RDEG against a hand calculation. The prediction and the 50 mV margin of MPV, MPS and MNS at VC_HI at the 1.08 V corners are in ``abode size``, and ``tests/test_predict.py`` holds both against a hand calculation at one point. ``abode check`` holds the prediction against the tune bench at 11 points and five corners on the schematic and after extraction, in CI on the sized design (``doc/check_runs.md``: worst frequency error +6.1 % on the schematic, -4.6 % at ff_hot and VC_LO after extraction). The saturation margins are not held against simulation (case 49).
   * - 3
     - A delay table made for one geometry, whose measured stage already drives a real next stage, counts that load twice and cannot rank candidates of other widths.
     - high
     - Tables for every candidate geometry, with the swept capacitance as load beyond the devices, and the check on three candidates.
     - The delay table holds five geometries (today's stage, two other width ratios, narrower and longer starving devices; all widths doubled was tabled until the prediction check), with the capacitance added on every ring node beyond the stage devices, and the prediction passes wiring only. ``abode lut`` compares it at one point between grid points with a transient of the same chain outside the table run, at all five corners (Lookup tables, section Checks). ``abode check`` runs the sized design and the search's candidates of width ratios 1.5 and 3 on the schematic (``make check CANDIDATES=2``, ``doc/check_runs.md``), within -5.4 to +6.1 % in frequency. CI runs the sized design only (case 51).
   * - 4
     - Only ring node 0 drives the output buffer, so its stage is slow in every sample, and starving devices at 0.13 um give a stage delay sigma of 2 to 2.5 %.
     - medium
     - Every stage has its own identical tap inverter in the stage cell, and MPS and MNS are 0.3 um long.
     - The tap inverter is in the netlist and the stage cell, and LVS holds the layout to it. The stages bench and its Pelgrom estimate are not yet built.
   * - 5
     - Full-row Metal3 ring wires at minimum space add 7.5 to 12.5 fF to each node and take the reach at ss_hot.
     - high
     - Stages in the folded order 0, 2, 1 with two dummies, ring wires matched to the longest at two or more times the minimum space.
     - ``tests/test_layout.py`` (five references to one stage cell in one orientation) and the tune bench at ss_hot on the extracted netlist.
   * - 6
     - Shrinking a width that the starving devices share with their mirror diodes leaves the mirror ratio at 1, and a shrink large enough to fail at tt can stop the ring at ss_cold.
     - medium
     - Starving and mirror devices are separate entries in the design file, and f_high_ghz comes from the VC_HI run alone, with every other point allowed to fail.
     - ``tests/test_tune_post.py`` (a stopped point leaves f_high_ghz printed). The ``starve_shrink`` fault is not yet built.
   * - 7
     - When no candidate meets the spec, the sizing writes no design, nothing is emitted, and the best figure cannot be printed.
     - medium
     - The sizing writes its best candidate marked infeasible with a shortfall table and exits with status 3.
     - ``tests/test_size.py`` (the ranking of the closest candidate with unequal values in both orders, the shortfall table in the design file, status 2 on a garbled spec, ``nokit`` and a corner without tables) and ``make size`` in CI, which writes today's design with status 3.
   * - 8
     - Noise and push benches at every corner put CI at about 141 CPU minutes.
     - high
     - Noise rows at tt only, fewer periods, and budgets set from the measured seconds per simulated nanosecond.
     - CI wall time printed by ``.ci/run``. The noise and push benches are not yet built.
   * - 9
     - A trnoise sample interval equal to the 0.5 ps step quadruples the run time and changes the source amplitude.
     - high
     - NT of 5 ps and the amplitude from one tested function.
     - Not yet built (noise bench).
   * - 10
     - A jitter target of 0.6 ps is -89.4 dBc/Hz at 1.47 GHz, looser than the phase-noise row.
     - low
     - The jitter target is 0.55 ps.
     - The locked limits.
   * - 11
     - A five-transistor OTA with a PMOS pair cannot lift VBP above its own source, near 0.47 V at ff_hot with VCTRL at 0.12 V, so the ring runs near 3 GHz at VC_LO.
     - high
     - The OTA mirrors both NMOS diode currents of the PMOS pair into an output branch (PMOS mirror on VDD, NMOS mirror on VSS) that drives VBP, so VBP can swing to within a saturation voltage of either rail.
     - The own row vtoi_tracking (V(vr) within 10 mV of VCTRL at all 11 points and five corners) and tuning_low at ff_hot, both on the extracted netlist. VBP reaches 0.869 V at ff_hot and VC_LO.
   * - 12
     - The tune bench measured 3 ns after the start, while the bias loop was still correcting the kick of the starting ring, so a ring that settles below 2.0 GHz could print 2.0 GHz.
     - medium
     - Measurement starts 15 ns after the start, and a point gets a figure only when two successive 10-period windows agree within 0.2 % and the FFT agrees with the zero crossings within 1 %.
     - The own rows bias_settle_time (the bias within exp(-5) of its first error before the windows start at 15 ns, 11.0 ns at worst at ss_hot) and bias_settled (largest window difference at most 0.2 %, 0.0009 % at worst), both on the extracted netlist, ``tests/test_measure.py`` (a settling chirp, windows 0.19 % and 0.21 % apart in both orders) and ``tests/test_tune_post.py`` (an unsettled point still sets the drift figure).
   * - 13
     - The ring has a stable operating point with every node near mid-supply. From a 100 ns supply ramp at VC_LO the schematic stays there at tt (0.613 V) and ss_cold (0.545 V), and small kicks decay. The loop gain of the broken ring at that point returns across the positive real axis with a gain above 1, because the starved stages gain phase lead from their source nodes.
     - high
     - The DC point is unstable at every corner and control voltage. The start-up repair did it with 0.22 um inverters and 0.8/0.4 um taps. The window study found that the capacitance on each inverter's source node decides the start at the ff corners, and keeps 0.13 um inverters with 8/0.13 and 4/0.13 um starving devices (the reasons are in ``designs/ringvco_starved.toml``). The ring bench breaks the ring at the gates of stage 0 with Tian's probe and requires one net clockwise turn of T around -1 with 12 dB of gain margin at VC_LO, mid-range and VC_HI.
     - Rows startup (start bench at VC_LO, no kick), startup_mid, startup_high and start_gain_margin (ring bench) at all five corners on the extracted netlist. ``tests/test_start.py`` holds the verdict either side of the gain condition and the model against the ngspice probe at tt and VC_LO, for this ring (starts) and the first one (rests).
   * - 14
     - With the starting ring no RDEG meets both ends. Even unstarved, the ring runs at only 2.12 GHz at ss_hot and 2.20 GHz at ss_cold on the schematic, while a smaller RDEG takes f_low at the ff corners past 1.0 GHz before f_high at ss reaches 2.0 GHz.
     - high
     - Partly fixed by the window study. 0.13 um inverters and small starving devices bring the fixed part of the period at ss_hot from 515 to 222 ps (runs w0 and o24 of the window study), and f_high at ss_cold after extraction from 1.328 to 1.610 GHz. The ratio of f_high at the slowest corner to f_low at the fastest is 1.81 and must reach 2 (case 30).
     - Tune bench at all five corners (row tuning_high, pending). Window study runs w0 to o24 (``doc/window_runs.md``).
   * - 15
     - The V-to-I tracking is -10.16 mV at ss_hot and VC_HI on the schematic, past the own row's 10 mV. The loop gain there is 32 dB, and the tail MPT is in triode with its current down from 19.2 uA to 15.3 uA.
     - medium
     - MPT is now 16/1 um and MPB 8/1 um, which keeps 24 of 28 uA in the tail and gives -8.2 mV on the schematic. A wider input pair gave -6.9 mV but a phase margin of 41.6 degrees at ff_cold, so it was not taken.
     - Own row vtoi_tracking on the extracted netlist, -7.95 mV at worst (ss_hot).
   * - 16
     - The ``starve_shrink`` fault cannot show a catch while tuning_high already fails without it, because a patch that did nothing would also fail that row.
     - medium
     - When the fault is built, its test must also require the patched f_high at tt to fall below the unpatched figure by the factor that ``abode predict`` gives. Until tuning_high is met, the fault entry must say that it does not yet demonstrate a catch.
     - Not yet built. The rule stands in the fault's row of ``signoff/pending``.
   * - 17
     - The 15 ns settling of the tune bench was not carried into the noise, stages and push benches, whose first periods drift by 2.11 ps rms at tt, four times the jitter target. The tune bench now runs 562 ns per corner, about five times the budget of the architecture.
     - medium
     - Every oscillator bench discards the first 15 ns or checks its own settling time. Stop times should follow each corner's predicted frequency once the prediction exists, and the budget is kept from the measured 1.09 s per simulated ns of the extracted netlist.
     - The start benches measure from the supply ramp, which is their purpose, and the step bench steps VCTRL at 40 ns. The noise, stages and push benches and the prediction are not yet built, and the rule stands in their rows of ``signoff/pending``.
   * - 18
     - With a 4 um input pair and 4 um NMOS mirrors in the OTA the loop bench gave a phase margin of 42.1 degrees at ff_cold and 45.0 at ff_hot, both at VC_HI on the extracted netlist (48.6 and 50.9 on the schematic).
     - high
     - MI, ML and MON are 2 um wide. The pair's gm drops and so does the capacitance at the mirror poles, and the schematic margin rises to 61.0 degrees at ff_cold. MOP stays at 8 um so that VBP still reaches near VDD at ff_hot and VC_LO (at 4 um VR sat 17 mV above VCTRL there).
     - Row loop_stability and own row loop_stability_mid on the extracted netlist, own row vtoi_tracking.
   * - 19
     - On the extracted netlist the ring bench first moved only the device gates to the probe. The wiring coupling between n2 and n0 (0.35 fF) stayed on the return side and closed a second loop around the break through stages 1 and 2. The broken ring then had growing modes of its own, T turned counter-clockwise, and the count read "can rest" at ss_cold while the start bench started in 16.6 ns.
     - high
     - A coupling capacitor between the gate net and a net on which a moved device has its drain or source moves to the probe with the gates, as the device's own gate overlap does.
     - ``tests/test_probe.py`` (couplings to the moved stage move, others stay) and the ring bench at ss_cold on the extracted netlist.
   * - 20
     - A start bench of 250 ns leaves 160 ns after VDD reaches 90 %, so a ring that starts later than that fails a 500 ns limit that it meets.
     - medium
     - The VC_LO run of the locked row lasts 630 ns, 540 ns after VDD reaches 90 %. Mid-range and VC_HI run 250 ns in their own bench, and their own rows ask for 150 ns, which the run can show.
     - ``tests/test_emit.py`` (run lengths) and rows startup, startup_mid, startup_high.
   * - 21
     - A window of 0.71 to 1.41 on the ratio of the two damping readings catches a factor of 2 in damping but not a factor of 2 in loop gain, which moves the damping by about 1.4.
     - medium
     - The window is 0.8 to 1.25.
     - Own row loop_step_agreement at tt and ``tests/test_loop.py`` (a factor of 2 in damping falls outside).
   * - 22
     - The Nyquist count assumes that the broken ring has no growing modes of its own. In the reader's model with a finite impedance on VBP, ff_cold at VC_LO gave a counter-clockwise crossing at 18.7 MHz and a clockwise one at 0.76 GHz, net 0, although the closed ring started after a small kick. The count can then fail a ring that starts, but cannot pass one that rests.
     - medium
     - Case 19 removes the one second loop that we found on the extracted netlist. The start bench stays the judge of start-up, so a ring bench that disagrees with it shows as a failing own row. The model in ``abode.start`` holds the rails ideal and is not changed.
     - Rows startup and start_gain_margin side by side at every corner.
   * - 23
     - A figure of 30 degrees from -1 at the last unity crossing is not a start margin. At ff_hot and VC_LO on the extracted netlist the ring starts in 11.9 ns while the figure is 29.9 degrees (24.4 in the reader's model).
     - medium
     - The figure is printed and not judged. The start rule is a gain margin of 12 dB, because the model put the gain at the first ring's return crossing 10.9 dB below ngspice at tt and VC_LO. A rule on the growth rate of the leading pole pair is not built.
     - ``tests/test_start.py`` (12.1 and 11.9 dB) and own row start_gain_margin.
   * - 24
     - A probe or noise source placed by net name can miss silently. ngspice accepts a source on a node that does not exist and lets it float.
     - medium
     - The probe line gives the total gate width that must move (2 um for the loop, 6 um for the ring), and ``benches/probe.py`` stops when the moved gates differ. The start post refuses a run in which a noise node does not average 0.2 to 0.8 of VDD over its last 10 ns.
     - ``tests/test_probe.py`` (2.9 and 3.1 um against 3 um) and ``tests/test_measure.py`` (ring nodes at 0.2 and 1.1 V refused).
   * - 25
     - The lookup tables hold ID, gm, gds, vth, cgg, cgs, cgd, cdd and cjd, while ``abode.start`` needs gmb, the full intrinsic capacitance matrix, the overlaps and the source junction. Overlaps and the non-reciprocal terms are near a factor of 2 in the gate and drain capacitance, the junction area per um depends on the finger count, and the starving devices sit near 50 mV VDS at the DC point.
     - medium
     - Not fixed in the model. The sizing does not call it. It reads the start table instead, which ngspice fills with the stage's own two-port admittances at the ring's DC point, so every capacitance, gmb and the junctions are in it (case 41).
     - The start check of ``abode lut`` at every corner (case 41).
   * - 26
     - The step cross-check runs at tt and mid-range only, while the smallest phase margin is at ff_cold and VC_HI.
     - low
     - None yet. The reader found the VBP load within 4 to 7 % between the DC point and the running ring, so the AC reading is not expected to move much there.
     - Not run.
   * - 27
     - The control points of the start and loop benches could be fixed at 0.12, 0.27 and 0.42 V while the sizing moves VC_LO.
     - low
     - No change: emit takes them from the control range of the design file.
     - ``tests/test_emit.py``.
   * - 28
     - Tap 0 drives the output buffer and taps 1 and 2 drive nothing, so ring node 0 sees a different Miller load, which the stages bench will count as mismatch.
     - low
     - Not fixed. Dummy buffers on taps 1 and 2 would even the load at the cost of four devices.
     - Not yet built (stages bench).
   * - 29
     - The note of the change gave no tune figures after the resize, and the reader's model lowered f_high at four corners.
     - high
     - The tune bench runs on the resized block at every corner in CI, and its figures are in the datasheet.
     - Rows tuning_low, tuning_high, linearity and core_current on the extracted netlist.
   * - 30
     - With the chosen stage no RDEG meets both ends. In the reader's deck RDEG of 4.5 squares gives 1.796 GHz at ss_cold and VC_HI and 1.030 GHz at ff_hot and VC_LO, and 4.0 squares gives 1.877 and 1.152 GHz. After extraction the ratio of f_high at ss_cold to f_low at ff_hot is 1.81 against the 2.0 needed.
     - high
     - Not fixed. Three recorded attempts and the reasoning are in the window study, section tuning_high at the ss corners. A coarse band select is proposed next, and needs a review of its own before it is built.
     - Row tuning_high (pending). Window study runs r4, r5, a1, a2 and o24.
   * - 31
     - MPS and MNS fall far below the architecture's 50 mV saturation margin at VC_HI on the 1.08 V corners. At ss_hot MPS reaches at most 0.165 V of source-drain voltage against a saturation voltage of 0.305 V, and MNS at most 0.165 V against about 0.25 V.
     - high
     - Not fixed. The sizing tests it at the source node as the stage output crosses VDD/2 (case 42), and no candidate of its six geometries meets it, the doubled and the longer starving devices included. Either the rule leaves the architecture after a review, or a stage whose starving devices saturate and still let the ring start is found.
     - The sizing's shortfall table and the row abode:size:saturation of ``signoff/pending``.
   * - 32
     - Supply pushing near 1.47 GHz is +123 %/V at ss_cold and +32 %/V at tt in the reader's deck (ideal OTA), against the stretch limit of 20 %/V. The starving devices in triode (case 31) pass supply changes to the stage current.
     - medium
     - Not fixed. Follows case 31.
     - Not yet built (push bench; row abode:bench:push).
   * - 33
     - The OTA's random offset breaks our own 10 mV tracking row. In 30 seeds at tt and VC_HI its sigma is 7.0 mV and 10 samples exceed 10 mV. At ss_cold and VC_HI the sigma is 7.3 mV about a mean of -8.5 mV, and 13 samples exceed. With mismatch only in the output branch the sigma is 6.5 mV.
     - high
     - Not fixed. Four to eight times the gate area in MON and MOP at the same ratio would cut it, but moves the output poles. Run o21 (MON at 2/2 um) lost 16 degrees of phase margin on the schematic. The row runs at the corners only, without mismatch.
     - Not run in CI. The reader's 30-seed operating points.
   * - 34
     - The OTA offset and the stage mismatch take f_low past 1.0 GHz at ff_hot. The offset of seed 30 (+15 mV at VC_LO) adds 0.106 GHz at the reader's slope of 7.07 GHz/V, which gives 1.01 GHz on the extracted figure of 0.905 GHz. At tt and a fixed VCTRL the frequency has a sigma of 2.9 %.
     - medium
     - Not fixed. The window margin must be sized against three sigma of the offset and the mirror spread, once the stages bench exists.
     - Not yet built (stages bench; row abode:bench:stages).
   * - 35
     - The delay spread exceeds the 5 % stretch limit in 2 of 30 seeds at tt and 1.47 GHz (5.53 and 6.16 %, mean 2.93 %), and the starving devices no longer meet the architecture's 0.3 um matching length. The fall delays, set by MNS, spread most.
     - medium
     - Not fixed. A longer MNS adds capacitance on the source node that the start needs small, so the ring bench must run again with it.
     - Not yet built (stages bench; row abode:bench:stages).
   * - 36
     - The note claimed that the stage's share of VCTRL / RDEG grows with VCTRL and offsets compression. At ss_hot it peaks at 0.69 near 0.22 V and falls to 0.63 at VC_HI, so it does not help where the ring compresses most.
     - low
     - The comment in ``designs/ringvco_starved.toml`` now says so.
     - The reader's sweep.
   * - 37
     - The OTA has little headroom at the ends of the range. At ss_cold and VC_HI the reader's tail (20 uA) has 11 mV above its saturation voltage and is in triode at 40 uA, and the pair is near triode at ff_hot and VC_LO.
     - low
     - Partly fixed. The tail and its reference are 0.5 um long (runs o19 onwards). At ss_hot and VC_HI our tail still sits below its saturation voltage in an operating point that we ran on the netlist of run o20 (0.147 against 0.185 V), while it keeps 31 uA, so the 50 mV margin is not met there.
     - Row vtoi_tracking at every corner on the extracted netlist.
   * - 38
     - The start model of ``abode.start`` is 6.5 dB too optimistic on the stage of the window study. At tt and VC_LO it puts the return crossing at 583 MHz with abs(T) of 16.7, and ngspice at 938 MHz with 7.9. The 12 dB rule was set from a 10.9 dB error of the other sign on the first ring.
     - medium
     - Not fixed. The ring bench on the extracted netlist stays the judge. The sizing step does not call the model. It reads the start table (case 41).
     - ``tests/test_start.py`` (listed miss) and row start_gain_margin.
   * - 39
     - The tracking row holds by about 1 mV after extraction at both ends of the VBP swing (-8.91 mV at ss_cold and VC_HI, +7.72 mV at ff_hot and VC_LO). An offset trim in the input pair, a wider MI2, moves the ff_hot end about 2.5 times as far as the ss_hot end, so it widens the band that it should centre.
     - low
     - No trim is kept (runs o17t and o20t). The output branch at a quarter of the pair current and MOP of 2.5/1 um balance the two ends.
     - Row vtoi_tracking at every corner.
   * - 40
     - The delay table came from a pulse-driven chain whose stage outputs settle to the rails between edges. A running ring of three does not settle, and at the same forced currents its stage edges are shorter: at tt and 54 uA the chain gave 231 and 270 ps, the ring 209 and 245 ps. The prediction then read f_low 4 to 11 % low against the schematic of run o24.
     - high
     - The delay table is measured on a running ring of three stages of each geometry, with the starving devices forced as diodes. Fed the block's own VBP and VBN, such a ring gave the block's frequency within 1 % at tt (both ends), ss_hot (VC_HI) and ff_hot (VC_LO).
     - ``abode lut`` compares the table at 120 uA and 3.5 fF with a ring run at a 0.7 ps step at every corner (Lookup tables, section Checks). The prediction against the schematic and after extraction is in ``doc/sizing.md``.
   * - 41
     - A start condition from the gain H of one stage in a pulse-free chain of three, with T = -H^N, reads 7.4 dB of gain margin at tt and 120 uA where Tian's probe on the ring reads 16.85 dB, because the last stage of the chain drives nothing. Even the gain of a stage inside an endless chain misses the probe by up to 1.3 dB (wide2, tt, 20 uA), from the feedback through the gate-drain capacitance.
     - high
     - The start table holds the two-port admittances of one stage at the DC point of a ring of its kind, with VBP and VBN held ideal, and the verdict solves the ring of N stages with Tian's probe from them. The sizing calls this table and not the model of ``abode.start`` (cases 25 and 38).
     - ``abode lut`` compares the table's verdict for three stages at 120 uA with a direct probe run of the ring at every corner, within 1 dB and 3 % of the crossing frequency (Lookup tables, section Checks).
   * - 42
     - A saturation test on the mean voltage of the starving devices' source nodes fails every candidate, because a starving device carries current only during its own edge and its source node rests near the rail otherwise (a mean drop of 32 to 38 mV at the ss corners and VC_HI).
     - high
     - The table reads each source node where the stage output crosses VDD/2. MPS and MNS still miss the 50 mV margin there in every candidate of the search, by about 0.25 V on the design of commit 6951113, so the test stays printed as failed and the sizing cannot call a design feasible until case 31 is settled. MPV meets its margin.
     - The sizing's shortfall table (``designs/ringvco_starved.toml``, ``[[sizing.failed]]``) and the row abode:size:saturation of ``signoff/pending``.
   * - 43
     - A 12 % margin on the predicted f_low is smaller than the known bias of the prediction at ff_hot. On the design of commit 6951113 the extracted f_low is 1.125 times the predicted one there, mostly from the OTA's offset at VC_LO, which the prediction leaves out, so a candidate at the target would extract near 0.99 GHz, and more at a VC_LO of 0.10 V.
     - high
     - The margin is 15 %, set from that ratio, which leaves about 4 % at ff_hot. The OTA offset is not modelled.
     - Row tuning_low after extraction at every corner.
   * - 44
     - Stop times from the slowest predicted corner, with 22 periods at the floor, run about 3.4 times the 110 ns per corner of the architecture's budget, because the floor of ss_cold holds at every corner.
     - medium
     - Not fixed here. One deck serves every corner, so one floor must cover the slowest. The floors from the prediction lie above the fixed 0.4 and 0.9 GHz that the bench used before, so the runs are shorter than before. The budget belongs to the shared-rail work.
     - The CPU time that ``.ci/run`` prints.
   * - 45
     - The core current of N f (q_rise + q_fall) would count the charge of the whole ring N times.
     - low
     - No fault. The table's charges are those of the measured stage's own supply, without the bias diodes. On the design of commit 6951113 the prediction gives 0.464 to 0.522 mA at 1.47 GHz against 0.440 to 0.499 mA after extraction.
     - ``abode check`` in CI on the starved ring's schematic. Its extracted view last ran in the ``.ci/run`` of commit dab53c9, with the core current within -4.8 to +5.0 % (``doc/check_runs.md``), and returns under abode:ci:extracted.
   * - 46
     - With wide2 in the search, the sizing chose wide2 at a mirror ratio of 2, RDEG of 1 by 7.25 um and 0.14 V to 0.45 V, with a predicted f_low of 0.833 GHz at ff_hot. After extraction (our own ``make signoff`` run of that design) f_low was 1.002 (tt), 1.037 (ff_cold) and 1.083 GHz (ff_hot), so tuning_low failed, while f_high reached 2.032 GHz at ss_hot and 1.863 GHz at ss_cold. The ring bench found that the ring can rest at VC_LO at tt, ff_cold and ff_hot (0 net turns, 18 to 26 dB from -1), although the start benches started within 14 ns. On the schematic the same design ran at 0.939 GHz at ff_hot and VC_LO, so the prediction was 11 % low there and extraction added 15 %, against 5 % and 7 % on the ringvco stage.
     - high
     - wide2 is left out of the search, with the reason in ``specs/ringvco_starved.toml``. The error of the prediction depends on the stage, and a margin that covers wide2 would rule out the signed-off design. ``abode check`` must measure the error of every geometry before it returns to the search. It measures ringvco, ratio15 and ratio3 today, and wide2 is no longer tabled, to keep ``make test`` within its budget. The start table holds VBP and VBN ideal, so a stage whose ring bench differs from it is not caught by the search.
     - Our own signoff run of that design, and the row abode:size:geometries of ``signoff/pending``.
   * - 47
     - The prediction after extraction read each ring node's extracted capacitance (4.86 to 5.03 fF, coupling counted once) with the table of the kit's schematic devices, and missed every point of every corner, by -11.4 to -21.5 % (our first full ``abode check``). The kit's models take ``pre_layout=1`` by default and then hold an estimate of the overlap and fringe capacitance that Magic writes into the extracted netlist as capacitors, so that capacitance was counted twice. With ``pre_layout=0`` the emitted netlist plus the extracted capacitance ran +8.2 to +13.5 % faster than the extracted block, and -1.0 to +4.8 % with the coupling to the ring nodes, taps and OUT counted twice (our own runs at points 00, 05 and 10 of every corner).
     - high
     - ``abode lut`` measures the geometries listed under ``layout`` a second time with their stage devices written as Magic writes them (one ``ng=1`` instance per finger, diffusion given, ``pre_layout=0``) into ``delay_layout.npz``, and ``abode predict --extracted`` reads that table with each node's extracted capacitance, every capacitor counted once. The first version of this fix kept one instance per device and counted the coupling to the ring twice (case 53). The capacitance axis is now 2.5 and 8 fF.
     - The extracted view of ``abode check``, which last ran in the ``.ci/run`` of commit dab53c9: -4.6 to +3.9 % in frequency (``doc/check_runs.md``). It returns under abode:ci:extracted. ``tests/test_characterise.py`` holds the post-layout rings, their fingers and their table, ``tests/test_curves.py`` the extracted capacitance against a hand sum.
   * - 48
     - The sizing predicts with 2.5 fF per ring node, the block carries about 5 fF, and the schematic view of the check adds the same 2.5 fF in ngspice. Nothing holds the prediction that the sizing acts on against the block. In the reader's ring of schematic devices, 2.5 fF ran 13.7 to 15.8 % faster than 5 fF at every point, so a design with less margin than that would miss after layout unnoticed.
     - high
     - The check has a floorplan view, which holds the sizing's own prediction against the extracted runs. It measures -11.3 % at ff_hot and VC_LO, where the OTA's offset adds to the error, -9.6 % at the next point, and within -8.8 to +1.6 % at every other corner (``doc/check_runs.md``). The reader's fix of 5 fF is not taken. With schematic devices, which already carry the layout's overlap and fringe capacitance (case 47), the extracted block runs like the schematic with about 2 fF per node at tt (our own runs of point 00).
     - The floorplan view of ``abode check``, which last ran in the ``.ci/run`` of commit dab53c9 (``doc/check_runs.md``). The view and its miss stand under abode:ci:extracted, the floorplan estimate itself as abode:predict:floorplan.
   * - 49
     - The check holds frequency and current point by point only. Point errors of 1.7 to 2.5 % with a bow over the range moved the reader's linearity by a factor of about 2 (3.88 % simulated against 1.44 or 6.28 % predicted at tt), and the printed saturation margins of MPS and MNS have no second method. At ss_cold and VC_HI the reader's MPS saw 0.168 V against a saturation voltage of 0.245 V.
     - high
     - Partly fixed. The check prints f_low, f_high, linearity and the current at 1.47 GHz, predicted and simulated, for every design, view and corner, and gates none of them. In the last full run the predicted linearity lay within 0.47 points of the simulated one (ff_hot, schematic). A bound on linearity would be a new limit for the architecture. The margins are not compared, because the tune bench does not save the source nodes. The printed margins are read at the source node from the delay table, not from a diode, and give -0.14 V for MPS at ss_cold, below zero as the reader's run.
     - The row table of ``abode check`` (``doc/check_runs.md``). Saturation margins against simulation: not built.
   * - 50
     - A pending row with a wildcard, such as ``abode:check:ringvco/extracted/ss_cold/*``, would hide every later miss under it while one miss still matches.
     - medium
     - A pending row names one point and figure, carries the error it was written for (as -11.3%), and the miss fails once it grows 0.2 points past that error or its figure goes missing. Wildcards, a row without its error and a twice-listed point are refused.
     - ``tests/test_check.py`` (pending rows, a grown miss, a missing figure, a stale row).
   * - 51
     - The two candidates of other width ratios never run in CI, so a change that breaks the prediction for them alone lands green, and the committed report goes stale.
     - medium
     - Not fixed. The 110 candidate runs cost about 13 CPU-minutes, and ``make test`` then passes the budget of 100. The reader's reduced set (VC_LO, mid-range and VC_HI at five corners, about 4 CPU-minutes) would leave too little headroom at the measured CI cost. The report names the command that wrote it, and ``doc/sizing.md`` names the run.
     - ``make check CANDIDATES=2`` outside CI, ``doc/check_runs.md``.
   * - 52
     - In CI the extracted view reads the waves of signoff's own tune runs from signoff's run folder. Checked only against the netlist, a wave left from an earlier run could pass, and the folder's layout is not an interface that signoff documents.
     - medium
     - The check takes a run folder only when its ``cells.spice`` holds the extracted netlist, its ``run.sp`` steps through the design's own tune points (``alter``, ``tran`` and ``wrdata`` lines), and every wave is newer than the netlist. A missing file or a changed layout fails the check, never passes it. Our own runs of the same 55 extracted points gave the same frequency and current at every point, to the printed digits.
     - ``tests/test_check.py`` (runs made elsewhere: another netlist, another bench, an old wave, no deck).
   * - 53
     - The weight of 2 on coupling to nets that swing is not derived. On the extracted netlist, the reader replaced every capacitor of a ring node by one to ground: weighted by 2 the ring ran 5.5 % (ss_cold, VC_HI) and 6.5 % (ff_hot, VC_LO) slower than with its real coupling, weighted by 1 it ran 1.7 and 1.4 % faster, so the effective factor is near 1.2. The extracted view agrees within -4.2 to +5.3 % partly because the weight cancels a fast bias: the emitted netlist with ``pre_layout=0`` and the weighted capacitance ran +4.8 % and +0.8 % against the extracted block at those points (our own runs), where the reader's extracted devices with the same lumped wiring ran -3.7 % and -6.4 %, so the two sets of devices differ by about 8 %.
     - high
     - Fixed. The 8 % came from the devices. Magic writes one ``ng=1`` instance per finger, and the kit's model gives those more fringe capacitance than one instance of two fingers (its parameter file divides ``cfrw`` by ``ng``). Our own runs at tt (VC_LO): the emitted netlist with ``pre_layout=0`` 1.360 GHz, the same devices written per finger with their diffusion 1.185 GHz, the extracted netlist without its wiring 1.191 GHz. The post-layout table now writes the devices per finger, and every extracted capacitor counts once. The extracted view then lies within -4.6 to +3.9 %, and the weight is gone.
     - The extracted view of ``abode check``, which last ran in the ``.ci/run`` of commit dab53c9; it returns under abode:ci:extracted. ``tests/test_characterise.py`` (the fingers of the post-layout ring, and z1 and z2 against the kit's model file).
   * - 54
     - The prediction takes the top of RDEG at VCTRL at both ends. At ss_cold and VC_HI the reader's deck put it 16 mV below VCTRL (3.8 % less current) at the extracted view's worst point, and at ff_hot and VC_LO 5.0 mV above.
     - medium
     - Not fixed. The tune bench after extraction reads -8.9 mV (ss_cold, VC_HI) and +7.7 mV (ff_hot, VC_LO), which the own row vtoi_tracking holds within 10 mV. A DC run of the V-to-I per corner would give the prediction its own VR. The pending row of the floorplan miss names both the offset and the table's part of that miss.
     - The own row vtoi_tracking after extraction (10.75 mV on the shared-rail block, in ``signoff/pending``), and abode:ci:extracted.
   * - 55
     - The delay was interpolated as its logarithm, linearly in the capacitance. Between 2.5 and 8 fF that read the frequency 1.0 % (ss_cold) and 1.2 % (ff_hot) high at 6.29 fF in the reader's runs, and only the extracted view reads between grid points.
     - low
     - The delay is now interpolated linearly in the capacitance and as a logarithm against the logarithm of the current, in the table and in the prediction alike. It moved the extracted view of the weighted table by about 1 % (worst +6.5 % before, +5.3 % after).
     - ``tests/test_lut.py`` (a point between grid points), ``tests/test_predict.py`` (the model against the table), and the table check of ``abode lut`` at 3.5 fF at every corner.
   * - 56
     - CI holds the prediction only on the design that the post-layout path was built on, and the skipped candidates stood on no pending row. The table build's cost after the change was not measured.
     - medium
     - The skip stands as abode:ci:candidates with its reason. In five runs of ``.ci/run`` of this change on clean clones the tables took 235 to 362 s per corner (235 to 254 s in the CI run of commit 3e3f552) and ``make test`` 62.5 to 105.4 CPU-minutes, as the machine's speed and other jobs varied. The tables then lost their 0 fF points and the wide2 geometry, which took them to 200 to 214 s per corner in our own run.
     - ``signoff/pending`` and the CPU time that ``.ci/run`` prints.
   * - 57
     - The check of signoff's run folder compared the deck's steps but not its corner, so a wave filed under another corner would pass.
     - low
     - The deck must also hold the corner's MOS, resistor and capacitor sections, its temperature and its supply.
     - ``tests/test_check.py`` (runs of another corner).
   * - 58
     - The plain sum of the extracted capacitance counts coupling to the other ring nodes and to the taps once, although those nets move against the node. On the extracted netlist, those couplings moved to ground made the ring 3.1 % (tt, VC_LO), 3.3 % (ss_cold, VC_HI) and 4.8 % (ff_hot, VC_LO) faster, and the wiring resistance shorted 2.4 % faster at ss_cold. With the OTA's tracking error and the source-node capacitance, four terms of 2 to 6 % each enter the extracted view, and some of them cancel.
     - medium
     - Not fixed. The extracted view lies within -4.6 to +3.9 % with these terms in it, and the check prints the error at every point. A table ring with coupling between its nodes, or a weight per class of capacitor calibrated from one ring run, and the V-to-I's own VR (case 54) would separate them. We judged that work larger than this step.
     - The extracted view of ``abode check``, which last ran in the ``.ci/run`` of commit dab53c9; it returns under abode:ci:extracted.
   * - 59
     - The sizing's table of schematic devices (``pre_layout=1``, one instance per device) runs 17 to 22 % slower than the devices as Magic writes them at equal wiring, on every geometry and corner the reader ran. For the block this cancels against the 2.5 fF figure (the layout carries about 5 fF), and the reader found the sizing within -1.7 to -7.0 % of the per-finger devices at 5 fF. For the geometry with every width doubled it was -10.1 to -14.8 %, so the search ranks wider stages too low and skews the window test between ff_hot and ss_cold.
     - medium
     - Not fixed. The per-finger devices need only the widths, finger counts and the kit's z1 and z2, so every geometry of the search can be tabled that way, with the wiring before layout from the floorplan. That is the work of the row abode:predict:floorplan. The floorplan view measures the sizing's own figure against the block (-11.3 to +1.6 %), and a geometry without a post-layout table is refused after extraction rather than read from the schematic table.
     - The floorplan view of ``abode check``, which last ran in the ``.ci/run`` of commit dab53c9 (abode:ci:extracted), and the row abode:predict:floorplan of ``signoff/pending``.
   * - 60
     - A shared rail that must reach 2.3 GHz at ss_cold runs out of headroom in its feed, so the top band bends. In the review's band-1 run at 1.0 of MPV the rail sat at 0.948 V at VC_HI, MPR had 0.132 V across it against a VDsat of 0.233 V, and the band's linearity was 5.64 % at ss_cold.
     - high
     - Inverters twice as wide and MP's well on the rail bring the rail needed for 2.3 GHz at ss_cold down to about 0.89 V with 2.5 fF per node, and the feed at 0.3 um and five times the signed-off width of MPV lowers its VDsat. The top band's linearity is 4.07 % at ss_cold in the chosen design (run g8), within 5 % and past the 2.5 % aim. The 50 mV headroom is not met at the ss corners (-27 mV at ss_cold, -73 mV at ss_hot in run g8), and stands in ``signoff/pending`` with the best figure.
     - The rail study's runs (``doc/rail_runs.md``), which print the headroom from an operating point of the feed at every corner, and the tune bench in both bands after extraction in the ``.ci/run`` of commit b68e66e (band 1's linearity 3.98 % at ss_cold and 4.15 % at ss_hot). The headroom was not measured on the block.
   * - 61
     - The band margins took the mismatch sigma of today's circuit (3.1 % at tt), but the rail follows one mirror ratio, MPV to MPR and the fingers, whose sigma by Pelgrom scaling is about 4.3 %.
     - medium
     - The margins of the study come from the chosen design's own 30-sample spot check at tt (``doc/rail_study.md``, section Mismatch), which gives a frequency sigma of 4.8 % at VC_LO, 2.8 % at mid-range and 1.8 % at VC_HI in band 0, and 5.3, 2.0 and 1.3 % in band 1. At VC_LO it is mostly the OTA's offset. With three of those sigmas f_low at ff_hot reads 0.880 GHz and f_high at ss_cold 2.31 GHz.
     - ``study/rail.py --mismatch`` through ``signoff sim --samples 30``, outside CI.
   * - 62
     - The tool's delay table forces a per-stage current that charges its own stage only while it rises, so it cannot describe a shared rail. Its period reads about 4.5 C VRING / I_R where the rail gives about 3 C VRING / I_R, and a prediction would read about 0.98 GHz for a 1.47 GHz point.
     - high
     - Not fixed here. The tables, prediction, check and sizing of the rail topology are the tool issue for the rail, which follows the rail's layout.
     - The row abode:rail:tool of ``signoff/pending``.
   * - 63
     - The ring bench breaks the ring at stage 0's gates and counts the turns of T around -1, which holds only where the broken circuit has no growing modes of its own. With a shared rail every stage's source is on the rail, so loops through the rail pass no single break. In run g2 the bench read 0 turns (the ring can rest) at every corner while the start bench saw the ring start within 23 ns.
     - high
     - For the rail the ring bench breaks every stage in turn, each with the breaks before it held open by an inductor to the old net and a capacitor to ground, and adds the growing modes of each break, a DC start beyond -1 counting as one real mode. The gain margin is that of the ring's own break. Held breaks are an approximation: the return side of a held break carries no gate load. The ring bench now decides at every corner, band and control point of the chosen design, and says 2 or 4 modes where the start bench starts.
     - ``tests/test_probe_rail.py`` (mode counts of known responses, the sum over breaks, the held gates), and the ring bench and the start bench in both bands of the chosen design. After extraction the ring bench's counts scatter at the ff corners (case 82).
   * - 64
     - Band fingers switched at their gates through a transmission gate leave the fingers behind VBP at ss_cold, where VBP sits near 0.56 V and both devices of the gate are barely on. Band 1 of runs d1, g1 and g2 drifted by 2 to 3 % between the two windows at VC_LO.
     - medium
     - The fingers' gates stay on VBP and a PMOS switch in each finger's source selects the band. The switch takes a few mV of the feed's headroom.
     - The tune bench's rows bias_settled and bias_settle_time in both bands after extraction (window drift at most 0.103 %, settling margin at least 5.6 ns, the ``.ci/run`` of commit b68e66e).
   * - 65
     - Tap inverters on the rail swing only to VRING and drive their restorer's CC slowly. Above about 2 GHz at ss_cold the restorer no longer turns over and OUT stops (run g5, band 1 from VCTRL 0.27 V up).
     - high
     - Each ring node drives its own CC and restorer, so every node carries the same load and the rail feeds no tap.
     - The tune and start benches in band 1 at ss_cold after extraction (f_high 2.211 GHz, start at VC_HI 9.6 ns, the ``.ci/run`` of commit b68e66e).
   * - 66
     - Neither band meets both tuning rows alone. Band 0 misses tuning_high at four corners (1.381 GHz at ss_cold) and band 1 misses tuning_low at four corners (1.509 GHz at ff_hot), so the rows pass only if f_low is read from band 0 and f_high from band 1.
     - high
     - That is how the rows are read over bands (the datasheet of the rail block will say so, with the coverage of 1.0 to 2.0 GHz and the overlap as figures of their own). The study's window table reads them so, and ``signoff sim`` per band prints each band's own rows, which the study lists as they are.
     - The tune post's rows over the bands (``tests/test_tune_post.py``) and the tune bench after extraction in the ``.ci/run`` of commit b68e66e (datasheet, section Results).
   * - 67
     - No band holds 1.47 GHz at every corner, and the change gives no rule for BAND. A fixed preference loses lock as the temperature moves: band 0 at ss ends at 1.534 GHz hot and 1.381 GHz cold, and band 1 at ff starts at 1.163 GHz cold and 1.509 GHz hot.
     - high
     - The band is chosen per die so that the lock's VCTRL lies nearest mid-range: band 1 at the ss corners and at tt, band 0 at the ff corners. The chosen band then holds 1.47 GHz at both temperatures of each process corner (``doc/rail_study.md``, section Band choice). A bench that shows this with the mismatch margin is not built.
     - The own row lock_margin after extraction (at least 46.5 mV, at tt, the ``.ci/run`` of commit b68e66e). The band's hold over both temperatures of a process corner has no bench.
   * - 68
     - The restorers sit on VDDO and draw current at their switching point, so the tune bench's core current leaves them out. Near 1.47 GHz they draw 0.298 mA at ff_hot, 0.206 at ff_cold, 0.093 at tt and 0.06 at the ss corners, which would take ff_hot from 0.422 to 0.720 mA. Before the ring starts they draw 0.875 mA at ff_hot.
     - medium
     - The restorers sit on VDD in the block (MIP's source and MFN's gate), so the core current counts them. VDDO feeds the buffer and its copies alone.
     - The row core_current after extraction (0.747 mA at ff_hot, the ``.ci/run`` of commit b68e66e).
   * - 69
     - VDDO moves the ring's frequency through the restorers' load on the ring nodes: -19.1 %/V at ss_cold in band 1 and -21.3 %/V at ff_cold in band 0 for VDDO alone plus and minus 50 mV. A push bench that moves VDD alone cannot see it.
     - medium
     - Not fixed. The push bench must move VDD and VDDO alone and together.
     - Not yet built (abode:bench:push in ``signoff/pending``).
   * - 70
     - Supply pushing for VDD plus and minus 50 mV near 1.47 GHz is +43.2 %/V at ss_cold in band 1, +25.5 %/V at ss_hot in band 1 and +19.0 %/V at tt in band 1, past the stretch row's 20 %/V at the ss corners, because the feed has about 0.16 V across it there.
     - medium
     - Not fixed. It follows from the feed's headroom (case 60). A replica of VRING on MPV's drain would make the mirror see the feed's drain voltage.
     - Not yet built (abode:bench:push), and the row rail:study:headroom.
   * - 71
     - The planted fault that shrinks MPS and MNS has no device to act on in the rail, and shrinking MPR alone by 4 leaves tt at 2.202 GHz in band 1, so the fault is not caught there.
     - medium
     - The fault of the rail block shrinks MPR and MPRB together and is judged in band 1.
     - Not yet built (abode:fault:starve_shrink in ``signoff/pending``).
   * - 72
     - The start bench's noise is ``trrandom``, whose values changed between two identical runs of the reader's deck without a seed.
     - low
     - None needed under signoff, whose header sets ``.option seed=1`` for every run (seen in the study's run folders). A deck run outside signoff must set the seed itself.
     - signoff's own header.
   * - 73
     - Every band doubles the tune and start benches. On the schematic the tune bench simulates 614 ns and the start benches 1130 ns per band and corner, about 26 and 21 CPU-minutes for both bands before extraction.
     - medium
     - Measured after extraction and cut (case 86).
     - The CPU time that ``.ci/run`` prints, and the datasheet's section Simulation cost.
   * - 74
     - Only stage 0's restored node drives the buffer, so the stages are not identical: the reader found a stage delay spread of 2.28 % at tt in band 0 with no mismatch, and 0.65 % with the same inverter as a dummy on the other two nodes.
     - medium
     - Every restored node drives a copy of the buffer's first inverter (run g8, the chosen design).
     - ``study/rail.py --mismatch`` (nominal spread), ``tests/test_rail.py`` (the block is run g8 with the changes of cases 79 and 80), and the stage cell, which holds the copy on every stage (``tests/test_layout.py``).
   * - 75
     - The change's note claimed 1 to 3 % linearity per band. The tune points give 4.09 % at ss_cold and 3.85 % at ss_hot in band 1.
     - low
     - The study reports the measured figures, within 5 % and past the 2.5 % aim.
     - ``doc/rail_study.md`` and ``doc/rail_runs.md``.
   * - 76
     - The tracking limit of 10 mV does not hold with mismatch. Over 10 seeds at tt VR moved by -12.4 to +8.6 mV from its nominal, and ff_hot already sits at +9.9 mV.
     - low
     - Not fixed. The study's 30 seeds give the same picture (section Mismatch). The stages bench of the next issues holds it against the kit's mismatch, and the OTA's output mirror would need matched drain voltages.
     - Not yet built (abode:bench:stages in ``signoff/pending``).
   * - 77
     - The loop bench runs at the DC point with the ring idle.
     - low
     - As for the signed-off block, the step bench cross-checks the margin with the ring running at mid-range. The reader's VCTRL steps with the ring running overshot by 6.4 to 10.9 %, which agrees with 45 deg or more. The study did not run the step bench.
     - The step bench (row loop_step_agreement) after extraction, at tt in band 0: a damping ratio of 0.819 against the window of 0.8 to 1.25 (the ``.ci/run`` of commit b68e66e).
   * - 78
     - The PMOS of the restorers and the buffer have their wells on VDD and their sources on VDDO, so a VDDO above VDD would forward-bias the junction.
     - low
     - As in the starved block's buffer, VDDO must never exceed VDD, and the datasheet says so (section Ports). With the restorers on VDD (case 68) only the buffer and its copies have their sources on VDDO.
     - The datasheet. The benches ramp VDD and VDDO together.
   * - 79
     - After extraction the buffer's first inverter (3/0.13 and 1.5/0.13 um) drives 15 um of the second inverter's gate and 8.5 fF of wiring. At ss_cold in band 1 the duty at OUT is 67.2 % at 0.36 V, 70.0 % at 0.39 V and 72.5 % at 0.42 V, and OUT swings only from 0.265 to 1.128 V at VC_HI, so the own row duty_cycle fails and the output is not rail to rail.
     - high
     - The second inverter is halved (5/0.13 and 2.5/0.13 um, two fingers) and drawn at MP's height in a VDD well of its own, so that its input is as short as the ring inverter's. Our deck on the extracted netlist at ss_cold, band 1, VC_HI then gave 56.7 % and a full swing.
     - The own row duty_cycle after extraction (at most 7.1 % from 50 %, the ``.ci/run`` of commit b68e66e).
   * - 80
     - The layout gives each ring node 7.27 to 7.49 fF of wiring, past the 5.8 fF that the architecture names for a 10 % margin, and f_high at ss_cold in band 1 is 2.115 GHz. With a mismatch sigma of 3.1 % a die two sigma slow reads 1.984 GHz.
     - medium
     - Inputs that rise to the upper track take Metal3, which cut the coupling of n1 to n2 from 1.17 to 0.78 fF, and the band finger MPRB is 12.4 um rather than 10.4 um. f_high at ss_cold is 2.211 GHz after extraction, 10.5 % above the limit. The wiring itself is not reduced, because much of it lies in the devices' own contact columns and gate straps. The study measured a sigma of 1.3 % at VC_HI in band 1 at tt, not 3.1 %.
     - Row tuning_high after extraction (the ``.ci/run`` of commit b68e66e). Mismatch after extraction: not yet built (abode:bench:stages).
   * - 81
     - The start benches count full-swing periods at OUT. Where OUT stays above 25 % of VDDO (ss_cold, band 1, VC_HI, before case 79) the bench reads no start for a ring that runs, and a looser threshold would pass an output that never reaches logic levels.
     - medium
     - No change. The row counts full-swing periods at OUT, below 10 % and above 90 % of the supply, as the specification's row says. An output that does not reach the rails fails it, as it should, because OUT is the block's output. With case 79 fixed OUT swings fully at every point.
     - ``tests/test_measure.py`` (an output that stays above a quarter of the supply never starts), and the rows startup, startup_mid and startup_high after extraction (the ``.ci/run`` of commit b68e66e).
   * - 82
     - After extraction the ring bench's counts scattered: 0 to 6 growing modes at VC_LO, mid-range and VC_HI, no gain margin in band 0 at ff_cold, where the start bench starts at VC_LO in 18.2 ns, and 0.8 dB in band 0 at ff_hot. At ff_hot, VC_LO, band 0, T of break 0 runs from 6.9 to 29 to 25 between 398 and 631 MHz, a feature that the sweep's 20 points a decade do not resolve.
     - medium
     - Partly. The held breaks now move their own net's coupling to their drains and sources, as break 0 does. The bench then counts 2 modes at every point and band at tt, ss_hot and ss_cold with at least 24.1 dB, but still none at VC_LO in band 0 at ff_cold and ff_hot (the ``.ci/run`` of commit 94e90fe). The row start_gain_margin stands in ``signoff/pending``, and the start benches stand in for it.
     - ``tests/test_probe_rail.py`` (a held break takes its coupling), the row start_gain_margin of ``signoff/pending``, and the start benches after extraction.
   * - 83
     - The routing is not symmetric. n0 runs on a track of its own below the input row and carries 2.93 fF to VSS against 2.28 and 2.34 fF for n1 and n2, and only stage 0's buffer copy drives the second inverter. In the reader's decks this gave a stage delay spread of 1.98 to 2.38 % before mismatch, with the earlier buffer.
     - low
     - Partly. The second inverter is halved (case 79), which halves the load that only stage 0's copy carries. A track for n0 like that of n1 and n2 would put every track above the plates and lengthen every ring wire by about 7.5 um, and copies of the second inverter on the other copies would add their gates and current. Not done.
     - Not yet built (abode:bench:stages, the stage delay spread).
   * - 84
     - The step bench cross-checks the loop bench at tt in band 0 at 0.27 V, where the reader's step overshoots by 4 %. At ss_cold in band 1 from 0.40 to 0.42 V it overshoots by 13 %, a damping of about 0.54.
     - low
     - No change. The row checks the loop bench's method at one point, and the loop bench itself runs every corner, band and control point after extraction (54.8 deg at worst).
     - The own rows loop_stability, loop_stability_mid and loop_step_agreement (the ``.ci/run`` of commit b68e66e).
   * - 85
     - ``abode check`` now runs on the starved ring's schematic, so the prediction line in CI says nothing of the block as built.
     - low
     - Not fixed. The tool cannot predict the rail yet, and a check that fails on every landing would gate nothing. CI prints the rows abode:rail:tool and abode:ci:extracted.
     - ``signoff/pending``.
   * - 86
     - Two bands double the tune bench, and the rc-extracted netlist runs at 0.73 CPU-s per simulated ns with 5 ps steps (our own deck at ss_cold), so the tune bench alone would take about 74 CPU-minutes of the 100.
     - high
     - Each tune point's largest step is about a fiftieth of the fastest corner's period at its end of its band (band 0 25 to 9 ps, band 1 13 to 5 ps), where a 25th moved f by 0.3 % at ss_cold. Start points stop 50 ns after VDD reaches 90 % once the ring has started, and ngspice takes steps of up to the noise's 50 ps. On commit b68e66e after extraction the three benches took 6643 CPU-s before and 3539 after, no tune frequency moved by more than 0.09 % and no start time by more than 0.47 ns (datasheet, section Simulation cost).
     - The CPU time that ``.ci/run`` prints.
   * - 87
     - In one ngspice process the start bench's trrandom noise carries on from one point to the next, so the start at VC_HI and every band-1 point depended on the points run before them. On the schematic the start figures moved by up to 0.36 ns between the old decks and separate runs.
     - medium
     - ``benches/start.py`` runs every point and band as a deck of its own.
     - ``tests/test_start.py`` (the decks split into their points).
   * - 88
     - After extraction the top of RDEG sits 10.75 mV above VCTRL at ff_hot and VC_LO, past the own row's 10 mV, because VBP sits 0.945 V high there and the output branch's drains differ from its diodes' by 0.19 V.
     - medium
     - Not fixed. An output branch twice as long at the same W/L took 1.2 mV off at the DC point on the schematic, for four times the gate area on d1, d2 and d3, and was not run against the loop's margin. A wider MO4 alone needs a design entry of its own.
     - The row vtoi_tracking of ``signoff/pending`` (the ``.ci/run`` of commit 94e90fe).
   * - 89
     - A tt die that picks band 0 at 125 C misses 1.47 GHz in band 0 at -40 C and 1.32 V.
     - medium
     - Datasheet: the band is picked again as temperature or supply moves.
     - No bench; not run here.

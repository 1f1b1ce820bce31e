Design review
=============

Before any design work, readers who had only the requirements and the architecture of the ring VCO worked concrete cases through it and reported the faults they could show. A second reading of the architecture added cases 11 and 12. After the first block was built, a reader with the requirements, the architecture and a note of the changes worked cases through the block on the schematic and added cases 13 to 17. The table keeps every finding, the fix, and the test or run that covers it today. "Not yet built" means that the part that carries the fix does not exist yet, and the item stands in ``signoff/pending``.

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
     - Tune bench at all five corners (rows tuning_low, tuning_high). The window test of the sizing and the loop and start benches are not yet built.
   * - 2
     - At the 1.08 V corners the V-to-I device sits at the edge of saturation, RDEG is about 12 % above its typical value and the body effect is ignored, so the predicted f_high at ss_hot is more than 10 % high.
     - high
     - RDEG per corner from the kit's resistor files, a VSB axis in the tables, a 50 mV saturation margin for MPV, MPS and MNS, and the prediction check on all 11 points.
     - RDEG per corner and the VSB axis are built. ``abode lut`` compares RDEG from the kit's files with an ngspice operating point, and drain current and gm at VSB 0.2 V with a direct operating point, at all five corners (Lookup tables, section Checks). ``tests/test_kit.py`` holds RDEG against a hand calculation. The saturation margin, the prediction and ``abode check`` are not yet built.
   * - 3
     - A delay table made for one geometry, whose measured stage already drives a real next stage, counts that load twice and cannot rank candidates of other widths.
     - high
     - Tables for every candidate geometry, with the swept capacitance as load beyond the devices, and the check on three candidates.
     - The delay table holds four geometries (the design's stage and three of other width ratios), with the capacitance added on every chain node beyond the stage devices. ``abode lut`` compares it at one point between grid points with a transient of the same chain outside the table run, at all five corners (Lookup tables, section Checks). ``abode check`` on three candidates is not yet built.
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
     - Not yet built (sizing).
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
     - Not fixed yet. The start bench must ramp the supply at VC_LO, mid-range and VC_HI, and the sizing must make the operating point unstable at every corner and control point (a broken-ring AC check), or a power-on kick must pull one ring node to a rail with matching dummy loads on the others.
     - The review's schematic runs, which are not kept in the project. The start bench is not yet built, and the startup row stands in ``signoff/pending`` with this case.
   * - 14
     - With the starting ring no RDEG meets both ends. Even unstarved, the ring runs at only 2.12 GHz at ss_hot and 2.20 GHz at ss_cold on the schematic, while a smaller RDEG takes f_low at the ff corners past 1.0 GHz before f_high at ss reaches 2.0 GHz.
     - high
     - Not fixed in this block. The sizing must hold the ratio of f_high at the slowest corner to f_low at the fastest corner at 2 or more with margin, by raising the ring's ceiling, a bias that tracks the ring's speed, or a stage whose frequency is proportional to its current.
     - Tune bench at all five corners (rows tuning_high, core_current, pending).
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
     - Not yet built (noise, stages and push benches, prediction). The rule stands in their rows of ``signoff/pending``.

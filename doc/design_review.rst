Design review
=============

Before any design work, readers who had only the requirements and the architecture of the ring VCO worked concrete cases through it and reported the faults they could show. A second reading of the architecture added cases 11 and 12. The table keeps every finding, the fix, and the test or run that covers it today. "Not yet built" means that the part that carries the fix does not exist yet, and the item stands in ``signoff/pending``.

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
     - Not yet built (lookup tables, prediction and ``abode check``).
   * - 3
     - A delay table made for one geometry, whose measured stage already drives a real next stage, counts that load twice and cannot rank candidates of other widths.
     - high
     - Tables for every candidate geometry, with the swept capacitance as load beyond the devices, and the check on three candidates.
     - Not yet built (lookup tables and ``abode check``).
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
     - The own row vtoi_tracking (V(vr) within 10 mV of VCTRL at all 11 points and five corners) and tuning_low at ff_hot, both on the extracted netlist. VBP reaches 0.871 V at ff_hot and VC_LO.
   * - 12
     - The tune bench measured 3 ns after the start, while the bias loop was still correcting the kick of the starting ring, so a ring that settles below 2.0 GHz could print 2.0 GHz.
     - medium
     - Measurement starts 15 ns after the start, and a point gets a figure only when two successive 10-period windows agree within 0.2 % and the FFT agrees with the zero crossings within 1 %.
     - The own rows bias_settle_time (the bias within exp(-5) of its first error before 15 ns, 13.3 ns at worst at ss_hot) and bias_settled (largest window difference at most 0.2 %, 0.0018 % at worst), both on the extracted netlist, ``tests/test_measure.py`` (a settling chirp, windows 0.19 % and 0.21 % apart in both orders) and ``tests/test_tune_post.py`` (an unsettled point still sets the drift figure).

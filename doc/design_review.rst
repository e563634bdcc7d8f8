Design review
=============

The plan was reviewed before any design work against the specification alone, by readings of ordinary operation, of limits and mode changes, and of the budgets. Each finding below has a failing case worked through the plan, the fix taken into the design, and the test or run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The LO is AC-coupled, so in .op, .ac and .noise all four quad gates sit at vb_lo near threshold. Each gm output then reaches both TIA inputs through equal conductances and the gm-to-output gain of a static bench is exactly zero. The LNA, loaded by a high-impedance gm stage, reads about 2.5 dB low.
     - blocks noise_figure and model_agreement
     - The quad has two gate-feed ports, vb_lop and vb_lon. rx_core brings them out and rx ties both to vb_lo. Every static bench holds one phase on at vb_lo + 0.35 V and the other off at vb_lo - 0.35 V.
     - Every static bench (lna_sp, lna_ac, lna_noise, lna_kick, tia_loop, trim, model). The model bench prints its static LNA gain beside the chain's tank amplitude over the port amplitude at 5.010 GHz (within 0.43 dB at every corner, 0.15 dB at tt), and its mixer gain, (2/pi) Gm Zt, beside the chain's IF output over its tank amplitude (model.mixer_error_db, 0.25 dB at tt). The gain check moved from the gm input to the tanks, as R19 explains.
   * - R2
     - With Cc alone the CS noise at the differential output is unchanged, F is about 1 + gamma + 0.5 and the LNA noise figure lands near 4.0 to 4.5 dB, above the 3.5 dB stretch goal.
     - costs margin, blocks the LNA stretch goal
     - The CG current saved by the boost goes to the CS device, gm2 = n/Rs with its tank at 1/n of the CG tank's impedance and an n times larger trim unit, n = 2.
     - lna_noise_parts at tt on the schematic (``make noise-parts``), printing the CG and CS devices' shares of the output noise. The model's known-answer test of eq. (1) of the paper on the balun LNA front end (F = 2.505 for n = 1 and 1.879 for n = 2 at 198 ohm tanks, tests/test_model.py), and the model's hand figure from its device fits (model.lna_nf_hand_db, 2.57 dB at tt against 3.25 dB from .noise with the inductor and feed losses).
   * - R3
     - Ls ties rfin to ground at DC, and every other block input sits behind a coupling cap, so a DC sweep at a block input moves no device and gives no IIP3.
     - blocks iip3
     - Each device's gm3 comes from a DC sweep of its own gate bias around its operating point, weighted by its AC drive at 5 GHz.
     - The gm3-fit tests on a known cubic (tests/test_model.py) and the iip3 row at every corner from the model bench. The two-tone transient of ``make twotone`` is recorded in the design notes, but its third-order products are not resolved, so it stays listed in ``signoff/pending``. The single-tone compression of ``make sweeps``, read as a cubic, gives -10.4 dBm at -45 dBm against the model's -10.3 dBm at tt.
   * - R4
     - With vb_lo near 0.85 V and a 0.45 V gate swing the peak reaches 1.30 V at tt and 1.40 to 1.45 V from gate to bulk at ss_cold. A bench LO that starts at a rail lifts one phase by 0.9 V.
     - costs margin, oxide stress
     - Gate swing about 0.35 V, the 1.32 V rule on every terminal pair at every corner, the bench LO starting at its mean, and every feed time constant at most 10 ns.
     - The chain prints the largest quad terminal voltage over the whole run, held to 1.32 V by the project row gate_stress. The slow-cold crossing at 1.32 V is run once when the corners are closed.
   * - R5
     - With vcm at 0.35 V from a current in rppd, vcm reaches 0.38 V at wcs, leaving 0.04 V across the TIA tail at ss_cold. An upward excursion can cut the pair off and park both outputs at vdd.
     - costs margin, lock-up risk
     - vcm is 0.28 V at tt and held within 0.25 to 0.31 V at every corner. The bias mirrors lean against the resistor spread.
     - tia_loop prints the smallest Vsd less Vdsat of the tail, input pair and output devices, held by the project row tia_headroom (R15). tia_start shows power-up in 1 us and a start with both outputs at vdd, settling within 20 mV of vcm (project row tia_startup).
   * - R6
     - At ff_cold both tanks move by about +24 degrees and a wrapped phase difference reads 360 degrees, a false fail. A CM loop at -190 degrees at unity gain reads a margin of 350 degrees, a false pass.
     - false pass or fail
     - The balun deviation is 180 less the magnitude of the angle of V(lna_outp)/V(lna_outn) in (-180, 180]. Phase margin comes from the unwrapped loop phase referred to DC, and the gain margin is printed too.
     - Known-answer tests: balun phases (+19, -161) and (-161, +19) both read 0 degrees, and a three-pole loop at -200 degrees at unity gain reads -20 degrees.
   * - R7
     - At tt the mixer noise equation gives 3.3 nV/rtHz at the gm input, while benches that see only Rf and the TIA give 0.94 nV/rtHz, so the DSB noise figure reads about 1.4 dB low. One square-wave factor for every source is also wrong.
     - noise_figure optimistic by about 1.4 dB
     - The model takes the gm stage's own RF .noise into the held-on quad, raises the TIA noise by (1 + 4 f_LO Cp Rf)^2 with Cp from an AC run, and applies pi^2/8 to the broadband terms only.
     - The model test with those tt inputs (3.32 nV/rtHz with a gamma of 4/3, and 0.94 nV/rtHz with Rf and the TIA alone), the folding test, and the planted fault gm_coupling, which moves model.nf_db from 4.97 to 20.2 dB at tt and must fail noise_figure at every corner.
   * - R8
     - The worst-corner budget summed to 26 dB, not 27, and left out the 10 MHz IF against the 20 MHz pole, which costs 1.0 to 1.35 dB. The worst corner came to 24.7 to 25.3 dB.
     - conversion_gain at the limit
     - The budget carries the IF pole and the detuning at the default code, with Rf about 700 ohm and Cf about 11 pF, for 26.6 dB at the worst corner.
     - The chain at every corner (conversion_gain), and the TIA's closed-loop transimpedance at 10 MHz with 1/(2 f_LO Cp) across its inputs, printed by the model at every corner (model.tia_transimpedance_ohm, 1422 ohm at tt).
   * - R9
     - A 1 ps maximum step forces 160,000 steps in the chain, and three faults in one configuration leave the model fault two waves at two cores. The estimate was 26 to 35 minutes on 8 cores.
     - misses the 30 minute aim
     - The chain uses tstep 10 ps with a 5 ps maximum step. The layout fault goes to the LNA's own configuration. CI wall time is recorded.
     - The recorded CI times and the one-off comparison of the 5 ps step with 1 ps, both in the design notes.
   * - R10
     - At a loaded Q of 6 the flatness is within 1.04 dB at any detuning, so a reversed array, a dead switch or a search returning the worst code all pass. The fast cap corner had only three steps of pull-down.
     - verification gap
     - Capacitance rises with the code and the default code is 3, leaving four steps of pull-down. The trim search prints the resonance offset left after trim, held to one step by the project row trim_offset.
     - trim at every corner with trim_offset, and the trim tests with the best code at each end of the range and with a reversed array.
   * - R11
     - Rf of 600 to 700 ohm needs Cf of 11 to 13 pF. With about 4.4 pF on each output, 60 degrees at 400 MHz needs about 19.5 mS per side in the output stage, 3.0 mA alone, leaving nothing of 3.1 mA for the input pair and CMFB.
     - costs margin
     - The TIA is budgeted at 4.5 mA, 13.1 mA in all against 20 mA.
     - tia_loop at every corner printing unity-gain frequency and both margins, and the supply_current row at tt.

Review of the first cut
-----------------------

The first cut at the typical corner was read against the plan from its netlists, its operating points at all four corners, the chain waveforms and the trim tables of a whole sign-off run. The findings below were taken into the design before the corners were closed and the LNA core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The chain read 26.0 dB at ss_hot on the schematic, 1 dB above the limit. At the default code the wcs capacitance pulls the tanks 1.9 dB below their trimmed gain, and drawn wiring pulls them further.
     - conversion_gain at the limit
     - The gm stage runs 2.1 mA a side at the same width (gm 21.5 mS at tt) and Rf rises from 700 to 880 ohm with Cf at 8.6 pF, keeping the pole near 20 MHz. The fixed tank caps are re-centred on the extracted core.
     - conversion_gain at every corner on the extracted core, and the table of every row on the schematic and on the extracted core in the design notes.
   * - R13
     - The schematic picked code 1 at both ss corners and code 6 at ff_cold, one spare code each way, and wiring capacitance moves every resonance down by one or two steps.
     - trim_flatness and trim_offset after extraction
     - xcfp and xcfn are re-centred on the extracted netlist, each tank on its own, so that tt picks code 3 with both tanks within 0.03% of 5.0 GHz (the tank sweep in the design notes).
     - trim and trim_offset at every corner on the extracted core, and the trim search at the four crossings (design notes), all picking codes 1 to 6.
   * - R14
     - One percent of detuning between the tanks costs about 7 degrees of balance, and tens of fF of wiring on one tank net alone would add several degrees to the 4.3 degrees read at ss_cold.
     - balun rows after extraction
     - The CG and CS halves are mirrored about the centre line, both tanks rise on equal TopMetal2 spines, both trim arrays are built from one unit cell (the CS array twice the CG array), and each fixed cap is re-centred on its own.
     - balun_gain_imbalance and balun_phase_imbalance with 20 samples at every corner on the extracted core.
   * - R15
     - The TIA tail had 43 mV of Vsd less Vdsat at ss_hot and the input pair 19 mV at the ss_bcs crossing, where vcm is lowest.
     - costs margin, linearity
     - The TIA mirror runs 10 uA a finger, which lowers the tail's Vdsat, and wider output devices lower the pair's drains.
     - tia_headroom (at least 50 mV) at every corner, and tia_loop at the four crossings.
   * - R16
     - lna_kick at ss_cold read 56.6 or 49.9 dB depending on the order of the deck's elements, because the 4 ns envelope sat near the solver's floor at reltol 1e-4.
     - false pass or fail
     - lna_kick alone runs at reltol 1e-6. The figure no longer moves with a kick three or ten times larger, so the bench stays small-signal.
     - lna_stability at every corner, and the comparison of two element orders at ss_cold in the design notes.
   * - R17
     - lna_noise read the noise of xdut.xlna.xm2 and xdut.xlna.xrlp by name, which the extracted netlist renumbers.
     - blocks the LNA noise figure on the extracted core
     - The noise figure comes from port quantities alone, the rppd check reads the gm stage's gate feed, which stays schematic, and the device shares move to lna_noise_parts, run with ``--schematic``.
     - lna_noise_figure_stretch at tt on the extracted core, and ``make noise-parts``.
   * - R22
     - The PCells extract finger by finger, about 318 devices for the LNA at 2.5 um fingers against 46 MOS instances in the whole schematic, so every transient on rx_core slows down.
     - CI time
     - The RF devices use fingers of 4.25 to 5.1 um and each trim switch two 10 um fingers, for 170 devices in all (117 MOS).
     - The device count, the time of one extracted chain and the CI wall times in the design notes.

Review of the plan for the drawn core and the model
---------------------------------------------------

The plan for the drawn core and the model was read once more against the specification, looking for faults between the extracted simulations and the model. The four findings below were taken into the model before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Once lna has its layout key, every bench of the models configuration simulates the netlist extracted from the GDS, so a model fault planted in spice/lna.spice changes nothing and is never caught.
     - the model fault is never caught
     - The model fault is planted in the gm stage, which stays schematic. Its input coupling caps are drawn at 2.6 um for 26 um on a side.
     - The [[fault]] gm_coupling in signoff/coquina_rx.toml, which fails noise_figure at every corner (18.4 to 22.0 dB in ``make test`` at commit ff87b0b).
   * - R19
     - A baseband gain check from the gm input sees the input coupling corner at 18 MHz and the output coupling in series with the TIA input, and reads 8 to 24 dB low whatever the mixer does.
     - false fail of the R1 check
     - The model compares the gm stage's 5 GHz current into the held-on switch, read through a zero-volt source in each RF pin of the quad in the model's own copy of rx_core, times 2/pi, times the TIA transimpedance at 10 MHz, with the chain's IF output over its tank amplitude at 5.010 GHz.
     - model.mixer_gain_db against model.chain_mixer_gain_db at every corner, within 0.25 dB.
   * - R20
     - .noise refers gain to the source EMF, 6 dB above the port gain at a perfect match and off by 20log|1 + S11| otherwise, and a TIA transimpedance taken with the held-on source is about 0.36 dB above the running quad's.
     - false fail of model_agreement, noise figure optimistic
     - The gain cascade uses V(tanks)/V(rfin) from an .ac, the noise cascade the EMF gain, and the TIA bench puts a noiseless 1/(2 f_LO Cp) across if_p and if_n.
     - model_agreement at every corner, and the model test in which the port and EMF references differ.
   * - R21
     - With one phase held on, the quad's RF node sees an on switch into the TIA input, so Im(Y)/omega reads 0.30 to 0.38 pF against 0.2 pF and the noise figure moves by 1 to 5 dB.
     - noise_figure off by 1 to 5 dB
     - Cp comes from a unit current into each RF node of the quad with both phases off (vb_lop = vb_lon = vb_lo - 0.35 V), as Im(Y)/omega at 5 GHz.
     - model.cp_ff at every corner (313 fF at tt, with the gm stage's output devices behind their coupling caps), and the model tests of Cp from a known capacitance.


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


Review of the release
---------------------

The release that signed off the I channel was read side by side for the circuit at its limits, the drawn core, and the model with its datasheet, and once more by a CI run on a clean clone. R23 to R27, R30, R36 and R44 are taken in the redrawn core with the real supply. The others are taken with the Q channel (R28, R29, R32, R38) and with the low-gain mode and the model's linearity (R31, R33 to R35, R37), and their last column says so until then.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Every via stack on an RF path was 2 by 2 cuts with one top via. Extracted with resistance, the release's LNA gain at tt fell from 17.61 to 8.92 dB, the balun gain imbalance rose from 0.06 to 2.39 dB and the LNA noise figure from 3.25 to 6.01 dB, and the chain lost 8.6 dB of conversion gain. The capacitance-only extraction of CI showed none of it.
     - LNA gain, balun rows and noise figure with resistance
     - Via fields sized to each RF wire, every MIM bottom plate strapped along a whole edge into a via field, and both gate rows of M2 contacted along their length and fed from both ends through wide risers.
     - ``make rc`` (outside CI), recorded in the design notes (section Real supply and the redrawn core): with resistance the LNA gain at tt is 17.75 against 18.23 dB and at ss_hot 14.48 against 14.73 dB, every LNA row is met, and the path resistance of each RF net is printed. The chain at tt reads 34.87 dB of conversion gain with resistance against 35.33 dB without (``make rc-chain``, its rc run repeated with a longer time limit).
   * - R24
     - The tank caps tapped the TopMetal2 spines about 75 um below the inductor pins, about 56 pH in series with each cap by hand estimate, which detunes the CS tank about 1.6% more than the CG tank. Magic extracts no inductance, so no bench saw it.
     - balun rows
     - The tank caps and trim arrays sit at the inductor pins, the CS connection is drawn at half the CG impedance, and each tank pin has a vdd pin beside it.
     - The balun rows with 20 samples at every corner on the extracted core, and the rc comparison of R23.
   * - R25
     - M2's 4 mA left through about 4.7 ohm of Metal2 and four Via1 cuts, which degenerates about 16% of its gm, and the mirror diode MB sat 155 um from M2's source.
     - CS gain and bias ratio
     - M2's source goes straight down through dense vias into a wide vss plane over its tap strip, and MB sits beside M2 on the same source bar.
     - The rc comparison of R23, and the chain's supply current.
   * - R26
     - MB was one 5 um finger 54 and 73 um from M1 and M2, no matched device had an end dummy, and every gate was contacted at one end, so the 1 : 8.5 : 41 current ratio carried edge and gradient errors that the kit's model does not show.
     - bias ratio and balance
     - MB in the M1 and M2 row in one orientation, a dummy finger at each end of each matched device, gates contacted at both ends.
     - LVS, which drops the shorted dummies, the layout picture, and the balun rows with mismatch.
   * - R27
     - A third of the core was empty, and the script carried about 390 literal decimals, the tank cap sizes retyped from the schematic.
     - area, maintainability
     - Positions from the PCells' own shapes, every size read from the schematic, the CS side derived by the ratio n, and the empty area reclaimed.
     - The core is 178.8 by 165.9 um, 29,668 um2 by ``signoff run signoff/lna.toml`` (lna.area_um2), with about 10,800 um2 of it the new decoupling.
   * - R28
     - With both LO inputs at rest at 0 V before they toggle, the first edge lifts the quad gates to 1.525 V at ss_cold, above 1.32 V in every high half-cycle for 9 ns.
     - oxide stress at every LO enable
     - A stiff vb_lo and a gate network sized for the step from rest, with benches that start the LO from rest.
     - Taken with the Q channel (gate_stress with the LO from rest, and a start bench from the other rest state).
   * - R29
     - The TIA outputs sit at vcm with about 130 mV before the output devices leave saturation, so the input P1dB is -28.9 dBm while the model's IIP3 is -10.3 dBm.
     - compression set by output swing
     - More output room or less gain, so that P1dB is at least -26 dBm at tt with at least 30 dB of gain there.
     - Taken with the Q channel (compression from ``make sweeps`` at tt and ss_hot).
   * - R30
     - Every bench fed vdd through a plain 1 ohm and tied vss to the bench ground, and the IP had no decoupling. With 1 nH and 0.3 ohm on vdd and 0.1 nH on vss the release read 5.11 dB and 14.9 degrees of balun error at tt without mismatch.
     - balun rows and stability with a real supply
     - The IP carries its own cap_cmim decoupling beside the tank pins (16 pF, doubled to 32 pF with R47), the fixed tank caps sit across the inductors so that the tanks' circulating current stays off the supply, and every bench feeds vdd through 1 nH and 0.3 ohm and vss through 0.1 nH, reading inner voltages against the IP's vss.
     - Every row of both configurations with that supply, lna_stability and the balun rows in particular, and the note on the balance in the design notes.
   * - R31
     - The two-tone's upper level drives the TIA near its clipping current, so the measured slope is 4.2 dB/dB rather than 3.
     - IIP3 without a transistor check
     - Three levels at -57, -51 and -45 dBm with a regression slope, and the solver judged by two tolerance settings.
     - Taken with the low-gain mode (``make twotone``).
   * - R32
     - Cp came from single-ended probes with its real part dropped, 313 fF against 334 fF from a differential probe at tt, and the 2.1 to 2.9 mS shunt moves the noise figure at ss_hot from 7.38 to 8.54 dB.
     - noise_figure uncertain by up to 1.2 dB
     - Cp and its shunt conductance from a differential probe, both carried into the TIA noise gain.
     - Taken with the Q channel (noise_figure and a model test with a known shunt conductance).
   * - R33
     - The model's IIP3 leaves out the switches and takes the TIA at DC, whose loop gain falls from 11.7 to 6.7 at 10 MHz. The figure is right because two omissions offset.
     - iip3 right by chance
     - The TIA stage from a two-tone of the TIA alone at the IF, and the switches from a sweep of the current split against RF amplitude.
     - Taken with the low-gain mode (iip3 at every corner against ``make twotone``).
   * - R34
     - The datasheet named one commit for figures made later, named no run for the long runs, and called a resonator fit a prediction.
     - figures without a true source
     - Every figure names the run that made it, and the row is called a resonator fit.
     - Taken with the low-gain mode, when the datasheet is written anew. Figures added since name their run.
   * - R35
     - friis() said available gain but took EMF-referred voltage gain, and the hand LNA figure took gamma = 1 without saying so.
     - wrong contract for other use
     - The functions say what they take, and the hand figure names its gamma.
     - Taken with the low-gain mode (the model tests).
   * - R36
     - With the system Python first on the path (Debian 3.13, externally managed), ``pip install`` stopped and .ci/run failed in 1 s.
     - CI fails on a fresh machine
     - .ci/run installs the Python packages into a virtual environment under build/ and every Python step runs from it.
     - .ci/run in a clean clone with an empty HOME, with the machine's PATH and with /usr/sbin:/usr/bin:/sbin:/bin, as far as pytest and ``make layout`` in the second case.
   * - R37
     - coquina/model.py was 823 lines, most of them SPICE decks written as Python strings.
     - the model does not read like its equations
     - The model's block benches become plain decks in benches/model/.
     - Taken with the low-gain mode.
   * - R38
     - The model fault reran the model's own chain transient at every corner, 490 s of a 19 min 46 s CI run.
     - CI time
     - The chain bench prints the model's gain error itself, and the model bench keeps its block benches alone.
     - Taken with the Q channel (CI wall time at -j 8).
   * - R44
     - In a fresh clone ``make sim`` stopped at once because build/gds/lna.gds did not exist, and the Python packages were installed only by .ci/run.
     - a new user's first run fails
     - Every make target that simulates depends on the layout and on the virtual environment.
     - ``make sim`` run first in a fresh clone with an empty HOME, which drew the layout, made the environment and ended with exit 0.

Review of the plan for I/Q, low gain and the drawn back end
-----------------------------------------------------------

The plan's sections for the Q channel, the low-gain mode and the drawn back end were read against the specification and the release, with the release's operating points, an .op with a supply source for each block, and an AC probe of the quad's RF nodes with one and with two quads. Each finding is taken when its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - A 25% pulse through a coupling cap leaves each gate at vb_lo - Vpp/4 for three quarters of the period, so adjacent phases cross 0.14 to 0.15 V above threshold with the 50% bias rule and an I and a Q switch on the same RF node conduct together for 15% of the period. The gate reaches 1.37 V at ss_cold in every cycle.
     - channels joined, gate_stress fails
     - vb_lo + Vpp/4 at least 30 mV below vcm + Vth and vb_lo + Vpp at most about 1.27 V at every corner, with wider switches.
     - Taken with the Q channel (project rows lo_underdrive, gate_stress and gate_stress_start).
   * - R40
     - The release draws 14.72 mA at tt (LNA 4.90, bias 0.48, gm stage 4.77, TIA 4.58 mA), so two such TIAs leave 0.7 mA under 20 mA, and low gain draws about 14.4 mA against 14 mA.
     - supply rows fail
     - Each TIA at most 3.8 mA, about 18 mA in high gain and 13.2 mA in low gain.
     - Taken with the Q channel (supply_current and lg_supply_current at tt).
   * - R41
     - Each RF node visits all four TIA inputs in turn, so the switched Cp carries the other channel's TIA noise into each channel with the gain 2 f_LO Cp Rf, about 0.6 dB of noise figure at ss_hot that a one-TIA model leaves out.
     - noise_figure optimistic
     - The baseband noise bench holds both TIAs joined by the four-phase network, and Cp is held down for 0.5 dB of margin.
     - Taken with the Q channel (noise_figure and a known-case model test).
   * - R42
     - Steering the LNA current into the quads steps the gain by only 6 to 10 dB, and an NMOS switch cannot turn on at the tanks.
     - lg_conversion_gain fails by 5 to 9 dB
     - The switch pair sits at vcm behind a DC block, and the mode also brings Rf to about Rf/3.5.
     - Taken with the low-gain mode (lg_conversion_gain, lg_iip3 and both TIA margins in both modes).
   * - R43
     - Chain-length transients for the Q channel and the low-gain mode make about 250 CPU-minutes, 31 minutes on a perfect 8-way split.
     - CI time
     - The chain becomes a command bench with the model's gain blocks, iq runs its samples at two corners in CI, and chain_lg at three.
     - Taken with the Q channel and the low-gain mode (CI wall time at -j 8).

Review of the redrawn core and of the plan for the port
-------------------------------------------------------

The redrawn core, its decoupling and the testbench supply were read against the specification, with the kit's antenna deck run on the core's GDS and copies of the lna_sp, lna_noise and lna_ac testbenches run at tt, ss_cold and ff_cold on the extracted core. The plan for the port was then read against the landed testbenches and signoff's documentation, with the kit's ESD, clamp, bondpad and IO netlists. Each finding below is taken in the core with the protected port.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R45
     - rfin is M1's source and reaches M2's gate through Cin, and nothing clamps it, so a 2 kV HBM pulse puts about 13 V across the 1.2 V oxides. With the kit's two diodes and 40 fF of pad on rfin the worst S11 read -14.1 dB against -18.2 dB at tt.
     - the port dies on a discharge, S11 and noise optimistic
     - The leaf cell rf_esd holds the kit's diodevdd_2kv and diodevss_2kv on rfin, an 80 by 80 um TopMetal2 pad (30.7 fF from the kit's extraction values) sits on rfin beside the wire load in every testbench that holds the port, and Ls moves from 3.3 to 2.5 nH.
     - s11 (lna_sp) and lna_match at every corner, and lna_noise_figure_stretch at tt, all with rf_esd and the pad in place. S11 and the LNA noise figure with and without rf_esd are in the design notes (section Protected port and balanced tanks).
   * - R46
     - M3's four gates hang on cg3's TopMetal1 plate with no diffusion on g3, and the kit's antenna deck reports Ant.b_TopMetal1 and Ant.b_TopMetal2 there (a cumulative ratio of 316 against 200). signoff's drc leaves the antenna rules out.
     - the foundry's check refuses the GDS
     - g3 reaches cg3's plate through a jump up to TopMetal2, so that the gates are off the plate while TopMetal1 is etched (a kit dantenna cleared the rule too, but its model stalls ngspice's power-up transient at 85 C), and ``make antenna`` runs the kit's antenna deck on every drawn cell and fails on any violation or a missing report.
     - ``make antenna`` in ``make test``, and the pending row antenna, whose reason starts with 'tool:'.
   * - R47
     - The tank resistors had been fitted at code 3 against the bond's common term, so the balance held at one code and one package: 0.84 dB at code 0 at tt, and 0.73 dB at 5.0 GHz and 1.18 dB at 4.9 GHz at tt on a stiff supply.
     - balance near 1 dB at a trimmed code or on a stiff supply
     - The CG device's current raised to half the CS device's, the CG tank resistor made the CS tank's scaled by n, 305 fF of the CG tank's capacitance returned to vss, and the decoupling doubled to 32 pF (design notes, section Protected port and balanced tanks).
     - Project rows balun_trimmed_gain and balun_trimmed_phase at every corner with 20 samples, from the trim search.
   * - R48
     - The plan put rf_esd in rx, while every static testbench, the trim search and the model instance rx_core, and lna_match the LNA alone, so every row said to cover R45 would have run without the diodes.
     - every port row judged without the diodes
     - rf_esd is instanced in rx_core beside Ls, lna_match and the TIA testbenches' front end hold the same port, and rf_esd is a leaf cell of the receiver's configuration alone, kept out of the LNA core's.
     - s11, lna_match, lna_noise and the trim search, each with the diodes in its netlist.
   * - R49
     - The new balance rows could judge the stiff supply at 5.0 GHz and code 3 alone, and the band edges on the bond alone, and so pass on the tanks that R47 found faulty.
     - the balance fault unseen
     - The trim search judges the code that it picks at 4.9, 5.0 and 5.1 GHz on the bond and on a stiff supply in one run, with 20 mismatch samples at every corner.
     - balun_trimmed_gain and balun_trimmed_phase, with their tests in tests/test_trim.py.
   * - R50
     - A jump down cannot clear a cumulative rule, build/venv's python3 had no klayout module, a project test that plants the fault would repeat signoff's own fault runner, and a pending row keyed lna:antenna would stop signoff.
     - make test never green, or the check duplicated
     - A jump up to TopMetal2, ``make antenna`` run with a python3 from outside build/venv after checking that it imports klayout.db, the planted case as a [[fault]] with a command, and the project's own pending key antenna.
     - The fault lna_antenna_mend in signoff/lna.toml, which draws g3's TopMetal1 straight across and is caught by ``make antenna`` (it prints Ant.b_TopMetal1).
   * - R51
     - A positive zap from rfin to vss runs through diodevdd_2kv into vdd, and the kit's nmoscl clamps conduct only after a snapback that their models leave out, so no testbench can show the protection level.
     - a protection claim without a discharge path
     - rf_esd holds the two diodes alone, and the datasheet states the SoC's RC-triggered supply clamp as a condition of integration and says that the protection level was not simulated.
     - The datasheet's section on the antenna port. No simulation can cover it with the kit's models.
   * - R52
     - lna_noise reads 4.50 dB at ss_hot against the 3.5 dB stretch, which is set at tt.
     - current spent on a goal set at tt alone
     - The stretch is kept at tt, and noise_figure holds at every corner.
     - lna_noise_figure_stretch at tt and noise_figure.

Review of the conditions of integration
---------------------------------------

The datasheet's conditions of integration were tested by running the trim search at every corner with the inductors' Q raised above 10.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R53
     - At a Q of 30, which the datasheet allowed, no trim code is flat within 1.5 dB at any corner.
     - trim_flatness fails
     - The datasheet requires a Q of 10.
     - None. Every testbench uses a Q of 10.

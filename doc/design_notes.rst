Design notes
============

These notes keep each design failure met while building the receiver, with its cause and fix, and the one-off runs that the benches in CI do not repeat. Each note names the run that gave its figures and says whether the LNA in it was the schematic or the extracted layout. Figures in the first section are from the schematic at tt unless it says otherwise. Scratch decks are copies of the named bench under build/, run with ngspice directly, and are not kept.

First cut at the typical corner
-------------------------------

LNA tanks off frequency in rx_core
   The LNA was first sized in a bench of its own, with an ideal 100 fF stand-in for the gm stage. That stand-in left out the gm stage's 8 kohm gate feeds, and rx_core adds wire loads, so inside rx_core the tanks read 1.1 dB and 3.5 degrees apart. The fixed tank caps and M1 were retuned inside rx_core, where every bench now sizes them (lna_ac by ``signoff sim`` at tt, against a scratch LNA-only deck).

Balun balance drifting at the cap corners
   The CS cascode loads its tank about 4.6 times as much as the CG cascode loads its own, not twice, so the loaded Q of the two tanks differed (about 9.2 against 7.8) and a common detuning at the cap corners turned into up to 5 degrees of phase error. A 0.8 kohm rppd across the CG tank evens the Q, and a wider M1 restores the gain balance. Before mismatch the corner error is now 3 degrees or less (lna_ac by ``signoff sim`` at each corner).

Cascode gates at vdd
   A replica stack for the LNA cascode gates near 1.0 V had no headroom under the PMOS mirror output at 1.08 V. The cascode gates are fed from vdd through rppd and decoupled with cap_cmim instead, which keeps every gate-source voltage at or below vdd. The 1.0 V and 1.08 V are design values, not a simulated figure.

TIA latched with both outputs at vdd
   A start with both outputs at vdd stayed there (settle error about 917 mV at tt). With the inputs pulled up through Rf the input pair was off, and the CMFB shut off the first-stage loads, so nothing lifted the output devices' gates. A 40 uA PMOS bleed into each first-stage node fixes it, and tia_start now settles within 1.6 mV of vcm at every corner (tia_start by ``signoff sim`` at each corner).

TIA common-mode error of 7 mV
   Systematic mirror errors forced an imbalance in a CMFB pair of only 1.1 mS. Widening that pair from 20 to 60 um and setting the load-to-diode finger ratio at 34 to 8 brought the error to 1.5 mV or less (tia_loop and tia_start by ``signoff sim`` at each corner).

TIA common-mode phase margin of 53 degrees
   Two poles sat near the CM crossover, at the sense node (10 kohm against the CMFB gate and rppd capacitance) and at the load-gate node (long-channel loads). 0.25 pF across each sense resistor and L = 0.2 um for the loads and diodes raised the margin to 64 degrees (tia_loop by ``signoff sim`` at tt).

TIA differential loop overcompensated
   With 2 pF Miller caps the loop crossed at 256 MHz with 92 degrees of margin. 1.15 pF gives 393 MHz with 79 degrees (tia_loop by ``signoff sim`` at tt).

vcm 8% high
   The first vcm resistor was sized for exactly 100 uA and gave 0.303 V at tt, because the mirrors copy about 8% more than ibias at tt. Their output Vds is above the diode's by design: at ff and high vdd the extra current offsets the 10% low rppd, and at ss and low vdd it falls away against the high rppd. The resistor was shortened to 9.8 um, and vcm now reads 0.281, 0.290, 0.281 and 0.274 V at tt, ss_hot, ss_cold and ff_cold (bias block with stand-in loads, ngspice on the schematic). The same lean makes the block currents 106 to 108 uA at tt, which the LNA and TIA budgets include.

Baseband load 3% low
   The 10 kohm rppd of the baseband stage was first drawn 37.5 um long, which is 9.70 kohm at tt (operating point of the resistor alone in a scratch ngspice deck). Every bench now uses 38.65 um, 10.0 kohm.

Trim search on a detuned tank
   While the LNA was still a placeholder, its tanks resonated near 3.5 GHz. The flatness row then passed at code 7 with 0.48 dB while the resonance was 30% off, which is the case the project row trim_offset exists for (it read 29 steps in trim by ``signoff sim`` at tt). The search sweeps 3 to 7 GHz so that a badly detuned tank gives a large offset rather than no figure.

Operating point of rx_core
   In every static bench gmin stepping fails on rx_core and ngspice falls back to source stepping, which converges. The LNA alone converges with gmin stepping. It has not caused a wrong operating point so far, and it is left as it is.

Ring-down figure near the solver's floor
   By 4 ns after the kick the LNA's ringing has fallen 50 to 60 dB, close to what the solver resolves. When the LNA benches moved their common setup into one include file, which changed only the order of the deck's elements, lna_kick at ss_cold moved from 56.6 to 49.9 dB while every other figure stayed within 0.1% (two whole ``signoff run`` results compared row by row). Both are far above the 20 dB limit, but the late envelope should be read as a bound rather than a precise figure.

ngspice details
   ``wrdata name$code.dat`` reads ``$code.dat`` as a variable name and writes nothing, so the LNA benches write ``name{$code}.dat``. ``ac lin 2 5.0g 5.01g`` returns only the first point, so lna_ac sweeps three points. ngspice can exit with status 0 after a failed analysis, so the trim search also scans its log and checks that every data file exists.

One-off runs
------------

Both runs used copies of the deck that ``signoff sim signoff/coquina_rx.toml chain --corner tt`` generated, under build/oneoff, run with ngspice directly and measured with ``python3 -m coquina.chain``.

.. list-table::
   :header-rows: 1

   * - Run
     - Change to the chain deck
     - Result
   * - chain with a 1 ps maximum step
     - ``tran 10p 160n 0 1p`` in place of ``0 5p``
     - gain 31.10 dB against 30.94 dB with 5 ps (0.16 dB), purity 41.62 against 41.68 dB, 3 min 12 s against 1 min 28 s
   * - LNA tank amplitude, chain against lna_ac
     - lna_outp and lna_outn saved, and the differential tank voltage fitted at 5.010 GHz against the RF port voltage over 60 to 160 ns
     - 17.68 dB in the chain against 17.82 dB from ``signoff sim signoff/coquina_rx.toml lna_ac --corner tt --samples 0`` (0.14 dB, within 0.5 dB)

Corners and the drawn core
--------------------------

Conversion gain margin at ss_hot
   The first cut read 26.0 dB at ss_hot, because the gm stage's current fell to 1.34 mA a side there (13.8 mS) and Rf was 700 ohm. Rf at 900 ohm alone gave 27.96 dB, and Rf with the gm current raised by 1.4 gave 29.46 dB (chain by ``signoff sim`` at ss_hot on the schematic, with the LNA of the first cut). The design keeps the gm stage's width, so the tanks see the same gate load, runs it at 2.1 mA a side, and uses Rf of 880 ohm with Cf of 8.6 pF, which holds the pole at 20.0 MHz (tia_loop's transimpedance sweep at tt). Supply current rose from 12.9 to 14.7 mA at tt.

TIA tail at 46 mV from triode
   The TIA tail had 46 mV of Vsd less Vdsat at ss_hot and 54 mV at ss_cold, because its mirror ran 20 uA a finger and its Vdsat was about 0.21 V. Twice the mirror width at the same current, 10 uA a finger, gives 77 mV at ss_hot (tia_loop by ``signoff sim`` at each corner).

TIA input pair at 19 mV from triode at the ss_bcs crossing
   With bcs resistors vcm falls to 0.237 V, which pulls the pair's sources down while the first-stage nodes stay at the output devices' Vgs. Wider output devices (270 um) lower that Vgs, so the first-stage nodes drop by 40 mV and the pair keeps 59 mV (tia_loop by ``signoff sim benches/oneoff.toml`` at ss_bcs).

TIA common-mode offset of 5.5 mV
   The wider output devices lowered the Vds of the first-stage loads, and tia_start read 5.5 mV at tt. 35 load fingers on the diode's 8, in place of 34, bring the offset within 1 mV (tia_start by ``signoff sim`` at each corner).

Drawn core below its minimum areas and latch-up distances
   The first layout failed the kit's DRC on three counts. One-column via stacks on the cascode drains were 0.14 um2 against a 0.144 um2 minimum, so every stack is 2 by 2. NMOS devices lay more than 20 um from a pSD tie (LU.b), so each trim unit has a tap under its vss rail and a tie strip runs under M1 and M2. Half of a 5.125 um finger is off the 5 nm grid, so every drawn coordinate is snapped to 5 nm.

Gates of M1 to M4 open in LVS
   The Metal1 gate exits stopped at the device edge, 0.275 um short of the PCell's gate strap. The exits now overlap the strap.

Tanks detuned on the extracted core
   With the fixed tank caps sized on the schematic, the extracted core inside rx_core put both tanks at 4.914 GHz at code 3, and the trim search picked code 2 at tt. xcfp went from 20.74 to 20.19 um and xcfn from 30.52 to 29.78 um, each from its own tank's resonance, which puts the CG tank at 4.9996 GHz and the CS tank at 4.9986 GHz at code 3 (an AC sweep of V(lna_outp)/V(rfin) and V(lna_outn)/V(rfin) from 4 to 6 GHz in rx_core with one LO phase held on, through ``signoff sim`` of a scratch configuration that gives lna its layout). The trim search then picks code 3 at tt and codes 1 to 6 at every CI corner and crossing.

Unequal coupling on the two tank nets
   The extracted lna_outn carries 47.2 fF of wiring capacitance against 27.3 fF on lna_outp, while their capacitance to vss agrees within 0.7 fF (18.3 and 17.6 fF). The difference is coupling that grows with the CS path's larger devices: 15.9 fF from lna_outn to x2 along M4's drain and source strips against 3.2 fF from lna_outp to x1, 3.1 against 0.5 fF to the cascode gates, and fourteen trim units against seven. It is 2.4 to 2.7% of each tank's capacitance and is taken up by the per-tank re-centring. Before the re-centring the balun phase read 0.37 degrees at tt without mismatch on the extracted core (lna_ac at tt with ``--samples 0``).

Ring-down figure near the solver's floor, fixed
   lna_kick now runs at reltol 1e-6 in that deck alone. At the old tolerance a reversed copy of the deck read 56.64 dB against 49.93 dB at ss_cold. At 1e-6 the two orders read 56.652 and 56.658 dB on the first cut, and a kick three and ten times larger gave 56.54 and 56.43 dB, so the bench stays small-signal. reltol 1e-7 stopped the operating point. The run takes about 8 s at tt on the schematic against 5 s before.

LNA noise probes lost on the extracted core
   lna_noise read the noise of xdut.xlna.xm2 and xdut.xlna.xrlp, names which the extracted netlist renumbers. Its noise figure now comes from the source, input and output densities alone, and its check that rppd makes noise reads the gm stage's gate feed xdut.xgm.xrbp, which stays schematic. The CG and CS devices' shares moved to lna_noise_parts, which runs with ``--schematic`` (``make noise-parts``). There it reads 0.35% for M1, which shows the CG noise cancelling, and 24.1% for M2, at tt on the schematic. rppd could not be silenced in a real run (``altermod`` knows no noise switch for it), so the check's failing case was shown only in the measurement's tests, with a zero or missing rppd vector.

vcm outside its window at two crossings
   vcm is 100 uA times an rppd resistor, so it carries the resistor's whole spread where the process and the resistor corner do not offset each other. It reads 0.237 V at ss_bcs and 0.329 V at ff_wcs, outside the 0.25 to 0.31 V of the plan, while the TIA headroom still holds there (59 and 189 mV). Holding vcm at the crossings needs vcm from a resistor ratio, which is not done.

Rows on the schematic and on the extracted core
-----------------------------------------------

The extracted column is ``make test`` on a clean clone, which ran ``signoff run`` on both configurations with the LNA extracted from its layout in every bench that holds it. The schematic column is ``signoff sim signoff/coquina_rx.toml chain lna_sp lna_ac lna_noise lna_kick tia_loop tia_start trim --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 4`` on the same tree, with the same 20 mismatch samples for the balun rows. Rows judged at tt alone give their tt figure. tia_loop and tia_start hold no LNA, so their figures do not change.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst corner
     - Extracted LNA, worst corner
   * - conversion_gain
     - at least 25 dB
     - 31.01 dB (ss_hot)
     - 29.75 dB (ss_hot)
   * - function (purity)
     - at least 20 dB
     - 43.23 dB (ff_cold)
     - 43.25 dB (ff_cold)
   * - supply_current, tt
     - at most 20 mA
     - 14.72 mA
     - 14.72 mA
   * - s11 in rx_core (lna_sp)
     - at most -8 dB
     - -18.36 dB (ss_hot)
     - -16.95 dB (ss_hot)
   * - s11 of the core alone (lna_match)
     - at most -8 dB
     - not run
     - -18.09 dB (ss_hot)
   * - trim_flatness
     - at most 1.5 dB
     - 0.50 dB (ss_cold)
     - 0.56 dB (ss_cold)
   * - trim_offset
     - at most 1 step
     - 0.34 steps (ss_cold)
     - 0.43 steps (ss_hot)
   * - balun_gain_imbalance, 20 samples
     - at most 1 dB
     - 0.83 dB (ff_cold)
     - 0.48 dB (ff_cold)
   * - balun_phase_imbalance, 20 samples
     - at most 10 deg
     - 4.07 deg (ff_cold)
     - 3.65 deg (ff_cold)
   * - tia_stability
     - at least 45 deg
     - 79.96 deg (ff_cold)
     - 79.96 deg (ff_cold)
   * - tia_cm_stability
     - at least 45 deg
     - 61.24 deg (ff_cold)
     - 61.24 deg (ff_cold)
   * - lna_stability
     - at least 20 dB
     - 57.67 dB (ss_cold)
     - 57.71 dB (ss_cold)
   * - gate_stress
     - at most 1.32 V
     - 1.172 V (ss_cold)
     - 1.172 V (ss_cold)
   * - tia_startup
     - at most 20 mV
     - 1.05 mV (tt)
     - 1.05 mV (tt)
   * - tia_headroom
     - at least 50 mV
     - 76.5 mV (ss_hot)
     - 76.5 mV (ss_hot)
   * - conversion_gain_stretch, tt
     - at least 30 dB
     - 34.99 dB
     - 34.61 dB
   * - lna_noise_figure_stretch, tt
     - at most 3.5 dB
     - 3.13 dB
     - 3.25 dB

The extracted core loses 1.3 dB of conversion gain at ss_hot and 0.4 dB at tt, and 0.12 dB of LNA noise figure at tt. The schematic's tank caps are the ones re-centred for the extracted core, so on the schematic, which lacks the drawn wiring, the tanks sit about one step above 5.0 GHz. The schematic's trim search picks code 4 at tt, 2 at both ss corners and 7 at ff_cold, against 3, 1 and 6 on the extracted core. The schematic's LNA noise figure at ss_hot is 3.96 dB; the stretch goal is set at tt alone.

Crossings
---------

``make crossings`` ran the shortest bench of each block once, outside CI, at the four crossings of benches/oneoff.toml, on the same tree as the extracted column above (LNA extracted). The chain stands for the gm stage and the quad, and tia_loop's vcm for the bias. Each run is ``signoff sim benches/oneoff.toml BENCH --corner CORNER --samples 0 -j 2``, so lna_ac is read without mismatch. Every row of the specification and every project row is met at every crossing. The stretch gain of 30 dB, which is set at tt alone, is not reached at ss_bcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high (ss, 1.32 V, -40 C, wcs)
     - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - ss_bcs (ss, 1.08 V, 85 C, bcs)
     - ff_wcs (ff, 1.32 V, -40 C, wcs)
   * - chain gain
     - 35.19 dB
     - 31.77 dB
     - 29.63 dB
     - 36.57 dB
   * - chain purity
     - 45.44 dB
     - 43.07 dB
     - 43.01 dB
     - 45.52 dB
   * - supply current
     - 14.77 mA
     - 14.88 mA
     - 12.88 mA
     - 16.79 mA
   * - quad terminal voltage
     - 1.210 V
     - 0.953 V
     - 1.044 V
     - 1.130 V
   * - s11 (lna_sp)
     - -22.77 dB
     - -18.36 dB
     - -16.57 dB
     - -19.61 dB
   * - balun imbalance, no mismatch
     - 0.09 dB, 2.15 deg
     - 0.43 dB, 3.38 deg
     - 0.61 dB, 3.68 deg
     - 0.08 dB, 2.85 deg
   * - trim code picked
     - 1
     - 6
     - 6
     - 1
   * - trim flatness
     - 0.56 dB
     - 0.38 dB
     - 0.44 dB
     - 0.61 dB
   * - trim offset
     - 0.41 steps
     - 0.20 steps
     - 0.38 steps
     - 0.53 steps
   * - TIA phase margin, DM and CM
     - 85.0, 67.2 deg
     - 79.5, 62.5 deg
     - 79.6, 62.6 deg
     - 85.1, 67.2 deg
   * - TIA headroom
     - 164 mV
     - 78 mV
     - 59 mV
     - 189 mV
   * - vcm
     - 0.307 V
     - 0.254 V
     - 0.237 V
     - 0.329 V
   * - TIA start-up error
     - 0.69 mV
     - 2.18 mV
     - 0.81 mV
     - 0.94 mV

The trim search keeps one spare code at each end at every crossing, as at the CI corners (code 1 at both ss corners, 3 at tt and 6 at ff_cold). vcm leaves the plan's 0.25 to 0.31 V at ss_bcs and ff_wcs, as the note above says. The same benches on the schematic, in a run made while the core was being drawn, picked code 7 at ff_hot_low and ss_bcs, with no spare code above.

Cascade model
-------------

The figures below are the model bench's at each CI corner in ``make test`` on a clean clone at commit ff87b0b, with the LNA extracted from its layout. The model's own chain transient is the CI chain bench, so its chain figures equal the chain's rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DSB noise figure (model.nf_db)
     - 4.97 dB
     - 7.38 dB
     - 4.91 dB
     - 3.75 dB
   * - IIP3 (model.iip3_dbm)
     - -10.29 dBm
     - -6.73 dBm
     - -7.36 dBm
     - -10.62 dBm
   * - conversion gain, model against chain
     - 34.51 against 34.61 dB
     - 29.97 against 29.75 dB
     - 32.48 against 32.29 dB
     - 36.16 against 36.69 dB
   * - LNA gain at 5.010 GHz, static bench against chain
     - 17.61 against 17.46 dB
     - 14.22 against 13.79 dB
     - 15.32 against 14.90 dB
     - 18.39 against 18.71 dB
   * - (2/pi) Gm Zt against the chain's IF over tank amplitude
     - 16.90 against 17.14 dB
     - 15.75 against 15.97 dB
     - 17.16 against 17.39 dB
     - 17.77 against 17.99 dB
   * - mixer noise at the gm input, eq. (8)
     - 4.93 nV/rtHz
     - 6.15 nV/rtHz
     - 4.31 nV/rtHz
     - 3.83 nV/rtHz
   * - Cp, both phases off
     - 313 fF
     - 291 fF
     - 298 fF
     - 319 fF

At tt the LNA makes 52% of the excess noise of the DSB noise figure, the gm stage and the switches 19% and the TIA 29% (model_noise.csv of the tt run).

IIP3 read from the RF devices alone
   The first model cascaded the gm3 fits of the CG, CS and gm devices alone and read -2.2 dBm at tt. The TIA's DC transfer with 1/(2 f_LO Cp) across its inputs, which cuts its loop gain to about a sixth, has its intercept at 4.0 mA of circulating input current, which is -9.6 dBm at the port. The TIA's DC transfer, fitted like the devices over 100 uA either way, joins the intercept rule as a third stage, and the model reads -10.3 dBm at tt. The quad's switches are still left out, because they sit between two nodes that the TIA holds near virtual ground.

Mixer noise above its budget
   The plan budgets 3.5 nV/rtHz at the gm input at tt and 4.5 nV/rtHz at the worst corner. The model reads 4.93 and 6.15 nV/rtHz, because Cp is 0.29 to 0.32 pF against the plan's 0.2 pF (the gm stage's output devices add their capacitance through the 2 pF coupling caps), and the current into the held-on switch is 7.7 mS per volt of tank difference against the 10.7 mS that the pair's gm would give, the rest going into Cp and the drains. The DSB noise figure still has 1.6 dB of margin at ss_hot, so no change was made. A smaller gm load or switch would lower Cp.

gm stage near its third-order null at ss_hot
   The gm devices' third-order coefficient nearly vanishes at ss_hot, so their intercept reads 8.6 V of differential input there against 2.0 to 2.4 V at the other corners. The cascade at ss_hot is set by the TIA and the LNA, and the gm stage's figure there is not a margin.

Port left open in two model benches
   The first model's Cp and TIA benches left rfin on Ls alone, without the 50 ohm source that every other static bench puts on it. The static bench lines are now written once, in coquina/ngspice.py, for the trim search and every model bench. With the port loaded, Cp at tt moved from 311.8 to 312.8 fF and the noise figure from 4.967 to 4.972 dB (``signoff sim signoff/coquina_rx.toml model --corner tt`` before and after).

LNA noise figure by eq. (1)
   The model also prints eq. (1) of the paper on the balun LNA front end from its device fits, with each tank's load taken from its gain (model.lna_nf_hand_db). It reads 2.57 dB at tt against 3.25 dB from .noise, which includes the inductors' loss, the gate feeds and the gate noise.

Planted model fault
   tests/faults/gm_coupling.patch applied to a copy of the tree and ``signoff sim signoff/coquina_rx.toml model --corner tt -j 1`` there read model.nf_db 20.18 dB (missed), with the current into the switches at 0.72 mS per volt against 7.72 mS and the mixer noise at 48.9 nV/rtHz. iip3 and model_agreement were met in that run. The sign-off's own fault run in ``make test`` on a clean clone at commit ff87b0b read 18.4 to 22.0 dB at the four corners, every one outside the limit.

Long runs at tt
---------------

The long runs are outside CI. benches/long.toml includes signoff/coquina_rx.toml, so the LNA is its extracted netlist and the other blocks are schematics. Every run is at tt, under the chain bench's conditions: a square-wave LO at 5.000 GHz unless stated, 100 uA into ibias, code 3, 1.20 V, the baseband load and 60 ns of settling. Each figure comes from a least-squares tone fit over a window of whole periods of every tone. Conversion gain is the differential IF amplitude over the RF amplitude at the port, as in the chain bench. Input levels are in dBm available from the 50 ohm source, taken from a fit of the source EMF.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Wall time
     - Result
   * - two tones, reltol 1e-4
     - ``make twotone``
     - 19 min 54 s
     - products rise 4.05 and 4.03 dB per dB, check failed
   * - two tones, reltol 1e-5 in the bench
     - ``make twotone``
     - 35 min 18 s
     - products rise 6.29 and 5.69 dB per dB, check failed
   * - S11 and LNA gain at every code, band, IF and compression sweeps
     - ``make sweeps``
     - 39 min 55 s
     - all figures measured
   * - pictures
     - ``make plots``
     - 5 s
     - five pictures in doc/plots

Each extracted 160 ns run took 4 to 6 minutes with three at a time. The 460 ns run at a 2.5 MHz IF took 13 minutes.

.. list-table::
   :header-rows: 1

   * - LO (GHz), IF 10 MHz
     - 4.90
     - 4.95
     - 5.00
     - 5.05
     - 5.10
   * - conversion gain (dB)
     - 34.60
     - 34.68
     - 34.61
     - 34.37
     - 34.01

.. list-table::
   :header-rows: 1

   * - IF (MHz), LO 5.000 GHz
     - 2.5
     - 5
     - 10
     - 20
     - 40
   * - conversion gain (dB)
     - 35.74
     - 35.49
     - 34.61
     - 32.21
     - 27.87

The input 1 dB compression point is -28.94 dBm. The small-signal gain is taken at -55 dBm and the point is interpolated linearly between -30 and -28 dBm. The gain falls 0.003, 0.030, 0.155, 0.50, 1.45, 2.85, 4.47 and 7.99 dB at -45, -36, -32, -30, -28, -26, -24 and -20 dBm. For a cubic these falls would give an intercept of -10.4 dBm at -45 dBm, -11.4 dBm at -36 dBm and -17.5 dBm at -30 dBm, so the compression grows faster than a cubic's as the TIA outputs near their swing. The small-signal figures sit beside the model's -10.29 dBm at tt (section Cascade model), which is the only transistor-level check of the model's IIP3 that these runs give.

.. list-table::
   :header-rows: 1

   * - Code
     - S11, worst from 4.9 to 5.1 GHz
     - LNA gain at 5.00 GHz
     - LNA gain at 5.01 GHz
   * - 0
     - -20.69 dB
     - 16.67 dB
     - 16.78 dB
   * - 1
     - -21.59 dB
     - 17.31 dB
     - 17.39 dB
   * - 2
     - -22.56 dB
     - 17.65 dB
     - 17.69 dB
   * - 3
     - -23.58 dB
     - 17.61 dB
     - 17.61 dB
   * - 4
     - -23.87 dB
     - 17.23 dB
     - 17.18 dB
   * - 5
     - -23.78 dB
     - 16.60 dB
     - 16.51 dB
   * - 6
     - -23.47 dB
     - 15.80 dB
     - 15.70 dB
   * - 7
     - -23.10 dB
     - 14.93 dB
     - 14.82 dB

Two-tone products not resolved
   The two-tone run places equal tones at 5.010 and 5.012 GHz. Their IF tones are at 10 and 12 MHz and the third-order products at 8 and 14 MHz, measured over 500 ns after settling. Each product is paired with the fundamental of its nearer tone, and its intercept is (P1 + P2)/2 + (Pfund - Pproduct)/2. The single figure is the lower of the two intercepts at the lowest level, and it is valid only if both products rise 3 +- 0.25 dB per dB to the higher level. Neither run met that condition. At -45 and -39 dBm, reltol 1e-4 gave intercepts of -10.62, -10.76, -13.78 and -13.89 dBm, and reltol 1e-5 gave -7.51, -9.04, -17.39 and -17.11 dBm. These are not valid IIP3 values, and ``make twotone`` exits with an error.

   Further runs of the same bench on the schematic, under a scratch configuration in build/, show that the products are not resolved. The fundamentals moved less than 0.1 dB with reltol, while the lower and upper products moved as follows (dBV). A schematic run at reltol 1e-5 with no RF input put -154 to -156 dBV into the product bins, so the start-up transient is not the cause. One possible cause, not tested, is that the convergence tolerances scale with each node's level, about 1.2 V on the tanks, while the products are 70 to 90 dB below the tones. A study at reltol 1e-7 with a smaller vntol and maximum step would take about an hour a run on the extracted netlist and was not run, so the model's IIP3 stands unconfirmed by a two-tone transient. The item is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Netlist, reltol
     - -51 dBm
     - -45 dBm
     - -39 dBm
   * - extracted, 1e-4
     - not run
     - -89.0, -89.2
     - -64.8, -65.0
   * - extracted, 1e-5
     - not run
     - -95.2, -92.6
     - -57.5, -58.5
   * - schematic, 1e-4
     - -109.4, -105.7
     - -88.7, -88.9
     - not run
   * - schematic, 1e-5
     - -109.9, -104.9
     - -90.4, -89.7
     - -56.3, -57.4
   * - schematic, 1e-6
     - not run
     - -71.6, -72.7
     - -60.2, -61.0

``make plots`` draws conversion_gain.png, s11.png, lna_gain.png, twotone.png and noise.png into doc/plots from the results in build/long. The noise picture reads model_noise.csv from the model's run at tt.

Ring-down with two element orders
---------------------------------

``signoff sim signoff/coquina_rx.toml lna_kick --corner ss_cold -j 1`` read 57.712 dB on the extracted core. A scratch copy of lna_kick.sp with benches/static_rx.inc inlined and every element in reverse order, run as a bench of a scratch configuration that includes signoff/coquina_rx.toml (``signoff sim ... kick_reordered --corner ss_cold -j 1``), read 57.712 dB with identical cell netlists. The two orders agree within 0.001 dB, against the 3 dB allowed and the 6.7 dB they differed by at reltol 1e-4.

Extracted device count and chain time
-------------------------------------

build/extracted/lna.spice, written by ``signoff extract signoff/lna.toml lna``, holds 170 devices (117 sg13_lv_nmos, 27 cap_cmim and 26 rppd) and 311 wiring capacitors. The MOS devices are one per drawn finger: M2 40, M4 20, M1 10, M3 4, the bias device 1 and the trim switches 42. The same LNA at the schematic's 2.5 um fingers would have been about 318 devices. One chain at tt took 408 s with the extracted LNA (``signoff sim`` of a scratch configuration that gives lna its layout, with other runs on the remaining cores), against about 165 s on the schematic under a similar load, and 455 s at ss_hot. The chain's window and steps are unchanged.

CI time
-------

``.ci/run`` on a clean clone at commit ff87b0b with an empty HOME, which ran pytest, ``make layout`` and ``signoff run`` on both configurations with all three faults, took 17 min 1 s of wall time with -j 8, inside the 30 minute aim. Its spec check of signoff/coquina_rx.toml took 520 s, led by the chain and the model, whose own chain makes it the longest run at about 7 to 9 minutes a corner, and its fault runs 444 s, led by gm_coupling, which reruns the model at every corner. Both configurations ended SIGNOFF PASS. The run with -j 2 was not repeated for this release. Before the model, ``.ci/run`` took 7 min 34 s with -j 8 and 16 min 47 s with -j 2, while the crossing runs and a schematic run held four to six of the other cores.

The first cut, all schematic and with one configuration, took 1 min 39 s for ``signoff run`` with -j 8 and 4 min 59 s with -j 2.

Real supply and the redrawn core
--------------------------------

Every bench now feeds vdd from the corner's supply through 0.3 ohm and 1 nH and ties the IP's vss to the bench ground through 0.1 nH. Inner voltages are read against the IP's vss and port quantities against the bench ground. Unless a note names another run, its figures are from ``signoff sim signoff/coquina_rx.toml lna_ac --corner tt --schematic --samples 0`` or from a scratch copy of that deck run with ngspice directly.

Balun balance set by the supply resistor
   With the bond and no decoupling, lna_ac read 5.65 dB and 14.4 degrees of balun error at tt. The CS tank has half the CG tank's impedance, so its circulating current is twice as large and of the opposite sign, and the two inductors' currents leave one CG tank's worth in the supply. A shared supply impedance Zs then puts a common term of about Q Zs/(omega Lp) times the CG tank voltage on both tanks, about 0.18 per ohm of Zs at a loaded Q near 6. The release's plain 1 ohm supply resistor was such a Zs, and the tank resistor and the fixed caps had been balanced against it, so the release's balance depended on the bench's supply resistor.

Decoupling alone does not restore the balance
   A cap_cmim between vdd and vss beside the tanks moves the shared impedance from the bond to the cap's own reactance, still about 1.5 ohm for 21.6 pF at 5 GHz. With the fixed caps to vss, 21.6 pF read 1.56 dB and 20.2 degrees, and 94 pF 1.85 dB and 12.9 degrees. The fixed tank caps now sit across the inductors, from each tank to vdd, so their circulating current never leaves the tank, and only the trim arrays, the device capacitance and the gm stage's input return through the supply. With 16 pF of decoupling (four 52 um cap_cmim) the step from a stiff supply to the bond then shrinks to about 0.5 dB and 3 degrees, and 9.6 or 29 pF move the balance by 0.4 or 0.2 dB. The tank resistors were set anew for that arrangement, 10 kohm across the CG tank (xrlp, from 0.8 kohm) and 1.3 kohm across the CS tank (xrln, new), which evens the loaded Q so that the corners detune both tanks alike.

Supply resonance
   The bond and the decoupling resonate near 1.1 GHz. At ss_cold the supply rings after the kick of lna_kick with a peak of 0.52 mV and falls 33 dB by 4 ns, and lna_stability reads 54.2 dB there in CI.

TIA benches on a bare bond
   tia_loop and tia_start replaced the LNA by its two tank inductors, so with the bond they would have seen 1 nH without the IP's decoupling. Their front end now instances the LNA cell itself, which carries its decoupling and tank caps as drawn. At tt on the schematic the differential margin moved from 81.95 to 81.98 degrees and the common-mode margin from 64.73 to 64.88 degrees.

Operating point at three mismatch samples
   The first CI run with the bond lost 3 of the 80 lna_ac runs, all at ss_cold, where gmin and source stepping both failed and the transient operating point stopped with a timestep too small. More iterations (itl1 and srcsteps) mended those three and broke five others. A 1e12 ohm shunt at every node (``.options rshunt=1e12`` in benches/static_rx.inc) let all 80 converge, and it moved the figures of samples that had converged by less than 0.03%.

Noise figure of the first redraw
   The first redraw read 3.87 dB of LNA noise figure capacitance-only at tt, against 3.03 dB on the schematic. Metal4 gate sheets over the devices and metal3 on every strip had put 27 fF between g2 and x2 and 56 fF from x2 to vss, and 148 fF of wiring in all sat on x2, which doubles the cascodes' noise. The gates are now fed through wide risers at the ends of contacted gate rows, metal3 runs on the drains only, and the source and drain bars keep 2 um from the gate rows. The noise figure reads 3.43 dB capacitance-only and 3.49 dB with resistance.

Substrate of the devices in the rc extraction
   Magic's substrate region is the active grown and closed over gaps under 0.84 um, so a tap strip more than that from a device's active did not join the device's body, and every body was 60 ohm from vss in the rc extraction. A tap now sits 0.9 um from each end of every active, which brings the bodies to 2.5 to 4 ohm.

Shorts and DRC while redrawing
   LVS found lna_outp, vdd and vss joined where a strap clearance was measured from the MIM edge rather than the plate edge, g4 joined to x2 where its metal4 route crossed the x2 strap, and rfin, g1, g2 and x2 joined to vss where the input cap overlapped cc and cg4. DRC found TopMetal2 wider than 30 um without slits (Slt.c.TM2), now drawn as stripes between closed slots, and overlapping via fields, now drawn on abutting boxes. Each was mended in the script.

Tank re-centring on the redrawn core
   The fixed caps were re-centred on the extracted core in rx_core with the bond, from a per-tank AC sweep of copies of the lna_ac deck at the four CI corners: xcfp from 20.57 to 19.45 um and xcfn from 30.60 to 29.1 um on a side. The trim search then picks code 3 at tt, code 1 at ss_hot and ss_cold and code 6 at ff_cold, which leaves one spare code at each end.

Resistance of the redrawn core
   ``make rc`` on a copy of the tree at commit 622d19c, whose fixed tank caps are 0.3% smaller on a side than the final tree's (note Trim range after the redraw), extracted the lna cell with wire and via resistance and ran its benches beside the capacitance-only extraction, without mismatch. Every LNA row holds with resistance, and the LNA gain stays within 0.5 dB.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Capacitance only
        - With resistance
      * - LNA gain, port to tanks (lna_ac)
        - tt
        - 18.23 dB
        - 17.75 dB
      * - LNA gain, port to tanks (lna_ac)
        - ss_hot
        - 14.73 dB
        - 14.48 dB
      * - balun gain and phase error (lna_ac)
        - tt
        - 0.15 dB, 1.21 deg
        - 0.04 dB, 2.53 deg
      * - balun gain and phase error (lna_ac)
        - ss_hot
        - 0.23 dB, 1.56 deg
        - 0.07 dB, 0.17 deg
      * - LNA noise figure (lna_noise)
        - tt
        - 3.43 dB
        - 3.49 dB
      * - LNA noise figure (lna_noise)
        - ss_hot
        - 4.50 dB
        - 4.54 dB
      * - S11 in rx_core, worst code (lna_sp)
        - tt
        - -18.06 dB
        - -18.51 dB
      * - S11 in rx_core, worst code (lna_sp)
        - ss_hot
        - -15.94 dB
        - -16.12 dB
      * - S11 of the core alone (lna_match)
        - tt
        - -19.43 dB
        - -19.82 dB
      * - S11 of the core alone (lna_match)
        - ss_hot
        - -17.09 dB
        - -17.22 dB

   The release's core, run the same way, lost 8.69 dB of LNA gain at tt and read 2.39 dB of balun gain error and 6.01 dB of noise figure with resistance. The same run gives the resistance of each RF path from the rc-extracted netlist, with each end's terminals tied (``python3 -m coquina.paths``).

   .. list-table::
      :header-rows: 1

      * - Path
        - Release
        - Redrawn
      * - rfin pin to the M1 sources
        - 12.68 ohm
        - 1.88 ohm
      * - rfin pin to the Cin bottom plate
        - 9.16 ohm
        - 0.11 ohm
      * - Cc top plate to the M1 gates
        - 18.50 ohm
        - 0.70 ohm
      * - Cin top plate to the M2 gates
        - 17.61 ohm
        - 0.36 ohm
      * - lna_outp pin to the M3 drains
        - 12.21 ohm
        - 3.99 ohm
      * - lna_outn pin to the M4 drains
        - 10.74 ohm
        - 1.28 ohm
      * - lna_outp and lna_outn pins to their fixed caps' top plates
        - 0.38 and 0.29 ohm
        - 0.03 and 0.02 ohm
      * - fixed caps' bottom plates to their supply pin
        - 12.03 and 12.09 ohm (vss)
        - 0.13 and 0.10 ohm (vdd)

   The gate feed rows from the rppd ends (34 to 36 ohm) carry bias current alone. The rfin path to the M1 sources includes about 0.29 ohm of source contacts in the device, and zeroing every rfin wire in a copy of the rc netlist gains only 0.015 dB of noise figure, because a resistance in series with the CG source is cancelled like the CG device's own noise. Zeroing each net's wires in turn in a copy of the rc netlist at tt lowers the noise figure by 0.064 dB for vss (its substrate and metal together), 0.023 dB for g2 and 0.020 dB for x2, and by 0.128 dB for every wire at once. Magic lumps each strip's terminal at one point and treats poly as ideal, so these path figures rest on that model.

   The chain at tt with the rc-extracted core read 34.87 dB of conversion gain against 35.33 dB capacitance-only, 0.46 dB lower, with 14.85 against 14.83 mA of supply current and the same 1.082 V quad terminal voltage, on the same tree as ``make rc``. ``make rc-chain`` ran its capacitance-only chain, but its chain with resistance did not finish within signoff's 30 minute limit while a CI run and the crossings shared the machine. The rc chain was then run again alone from a copy of the scratch configuration with ``patience = 3`` added (``signoff sim build/rc/coquina_rx_rc_long.toml chain --corner tt -j 1``), and took about 28 minutes.

Trim range after the redraw
   The CI run at commit 9091250 picked code 3 at tt, code 1 at ss_hot and ss_cold, and code 7 at ff_cold with 0.49 steps of resonance left, so ff_cold had no spare code above. Both fixed caps were enlarged by 0.3% on a side (xcfp 19.45 to 19.51 um, xcfn 29.1 to 29.19 um), and the trim search then picks codes 3, 1, 1 and 6 with at most 0.37 steps left (``signoff sim signoff/coquina_rx.toml trim --corner tt,ss_hot,ss_cold,ff_cold`` on that tree). The corners span six codes, from code 1 with wcs passives to codes 6 or 7 with bcs passives, so the eight codes leave one spare code at each end at the sign-off corners and none above at ss_bcs, which picks code 7 with 0.47 steps left. On the same tree lna_ac with 20 samples read at most 0.48 dB and 3.79 degrees of balun error (ss_cold), lna_sp at most -15.92 dB, lna_noise 3.43 dB at tt, and ``signoff run signoff/lna.toml`` ended SIGNOFF PASS. ``make rc`` was run before this change and not again.

Crossings
   The crossing corners were run once on the tree of commit 9091250, before the tank caps were enlarged, by ``signoff sim benches/oneoff.toml lna_ac lna_sp trim tia_loop tia_start chain --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 3``, the benches of ``make crossings`` run side by side. Every row was met. The stretch gain of 30 dB, which is set at tt alone, read 29.80 dB at ss_bcs.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold_high
        - ff_hot_low
        - ss_bcs
        - ff_wcs
      * - conversion gain
        - 35.95 dB
        - 32.12 dB
        - 29.80 dB
        - 37.42 dB
      * - balun error before mismatch
        - 0.08 dB, 2.15 deg
        - 0.35 dB, 1.89 deg
        - 0.69 dB, 1.04 deg
        - 0.15 dB, 2.82 deg
      * - trim code, resonance left
        - 1, 0.05 steps
        - 7, 0.50 steps
        - 7, 0.33 steps
        - 1, 0.07 steps
      * - vcm
        - 0.307 V
        - 0.255 V
        - 0.238 V
        - 0.330 V

   The worst S11 was -15.11 dB at ss_bcs, the TIA margins at least 79.5 and 62.6 degrees and its headroom at least 59.5 mV (ss_bcs), the start-up error at most 2.2 mV and the quad terminal voltage at most 1.212 V (ss_cold_high). After the tank caps were enlarged, ff_hot_low picks code 6 with 0.36 steps left and ss_bcs still code 7 with 0.47 steps.

CI time
   ``.ci/run`` on a clean clone at commit 9091250 with an empty HOME took 23 min 40 s of wall time with -j 8 and ended SIGNOFF PASS on both configurations. The chain at -j 2 under ``make rc-chain`` and the crossings held three to four of the cores during most of it, so the time alone would be shorter. Its spec check of signoff/coquina_rx.toml took 726 s and its fault runs 598 s. The first clean-clone run, at commit f266d6c, took 27 min 49 s beside ``make rc`` and lost 3 of the 80 lna_ac runs (note above).

Protected port and balanced tanks
---------------------------------

rfin now carries the kit's diodevdd_2kv and diodevss_2kv (the leaf cell rf_esd, instanced in rx_core beside Ls) and an 80 by 80 um RF pad on TopMetal2 alone. The pad's capacitance comes from Magic's extraction values for TopMetal2 over substrate, 3.233 aF/um2 of area and 31.175 aF/um of perimeter, which give 20.7 fF and 10.0 fF, 30.7 fF in all, placed as a cparasitic beside the 30 fF wire load in every testbench that holds the port. The diodes read 22 and 33 fF at the operating point. Unless a note names another run, figures are from ``signoff sim`` of the named testbench on the extracted core, without mismatch.

Input match detuned by the port
   The diodes and the pad add 86 fF to rfin, on an input that was already capacitive. With Ls still 3.3 nH the worst S11 over the codes moved from -18.16 to -14.45 dB at tt and from -15.92 to -13.25 dB at ss_hot (lna_sp), lna_match from -19.52 to -14.23 dB at tt, and the LNA noise figure from 3.428 to 3.490 dB at tt (trees of commits 41ba638 and 434cbdb, the latter with Ls set back to 3.3 nH). Ls is now 2.5 nH. A full tune at 2.0 nH reads -28.8 dB at tt but a noise figure of 3.54 dB, because the inductor's parallel loss at a Q of 10 falls to about 630 ohm, while from 2.5 to 3.3 nH the noise figure stays within 3.483 to 3.490 dB. With 2.5 nH the worst S11 was -16.6 dB (ss_hot) in rx_core and -16.8 dB (ss_hot) for the core alone on the tree of commit 434cbdb, before the tanks below were rebalanced. Resizing M1 for the match moved the balance and did not lower the noise (50 um: 3.494 dB, 35 um: 3.488 dB), and a 60 um Cin could not be drawn.

Antenna rule on the CG cascode gate
   The kit's antenna deck (``make antenna``) reported Ant.b_TopMetal1 and Ant.b_TopMetal2 on M3's four gates: net g3 carries cg3's TopMetal1 plate (259 times the gate area) and no diffusion, and the cumulative ratio from Metal1 to TopMetal1 was 316 against 200. A kit dantenna of the default 0.78 by 0.78 um on g3 cleared it and moved no RF figure by more than 0.0001 dB. The diode was later replaced by a jump up to TopMetal2 (next note).

Antenna diode model stalls the power-up transient
   With the dantenna in the core, tia_start's power-up ramp at ss_hot had not finished after 15 minutes, while the same testbench on the tree before the diode took 22 s. On a scratch copy of the deck the stall sits between 70 and 90 ns of the ramp, at about 80 mV of supply. Replacing the dantenna by its three diodes one at a time showed the area diode alone to stall it, and removing either its 700 ns transit time or its soft breakdown from a scratch copy of the model let the whole ramp run in 2 s, so the stall is the model's numerics and not the circuit. A maximum step of 15 or 20 ns also got through while 5 and 10 ns did not, which is too fragile to rely on. g3 now reaches cg3's plate through TopMetal2 alone, a strap with three TopVia2 cuts at each end, so that at TopMetal1's etch the gates see only their own feed, and the core carries no antenna diode. From a scratch copy of the kit's deck that prints every gate's figures, M3's cumulative ratio is 56.8 up to Metal5, 85.7 with its TopMetal1 island and 113.3 with the TopMetal2 strap, against 200, and tia_start at ss_hot runs in 17 s. The planted case lna_antenna_mend draws g3's TopMetal1 straight across again, and ``make antenna`` reports Ant.b_TopMetal1 and Ant.b_TopMetal2 with a cumulative ratio of up to 315.9 (``signoff run signoff/lna.toml`` on the tree of commit 0cdc8e3). Magic's resistance extraction had also crashed (exit -11) on the diode, so ``make rc`` works again without it.

Port diodes in the TIA testbenches
   tia_front, the front end of tia_loop and tia_start, holds the port like rx_core. With the ESD diodes in it, tia_start's power-up at tt did not finish, and it ran in 16 s once every node had a 1e12 ohm shunt, as the static testbenches already have.

Operating points without gmin stepping
   Every operating point of rx_core on the bond fails dynamic and true gmin stepping before source stepping converges. The static testbenches now skip gmin stepping (``.options gminsteps=0`` in benches/static_rx.inc). lna_ac at ss_cold gave byte-identical data in 1.9 s against 5.4 s, and a mismatch sample of the trim search at ss_cold fell from 53 to about 20 s.

Balance that held at one code and one package
   The trim search now judges the balance at the code it picks, at 4.9, 5.0 and 5.1 GHz, on the bond and on a stiff supply (the bond's 0.3 ohm and 1 nH in vdd and 0.1 nH in vss scaled to nothing in the same run), with 20 mismatch samples at every corner. On the landed tanks, before the port, the worst sample read 1.61 dB at ss_cold and 6.33 degrees at ss_hot, always on the stiff supply at 4.9 GHz (``signoff sim signoff/coquina_rx.toml trim`` at the four corners on the tree of commit aa8a497, whose nominal balance at every code is in the table of that run). Scratch copies of the extracted netlist with elements added across the tanks, run at the four corners and the four crossings on both supplies, traced four causes.

   * The CG tank resonated 1.0% above the CS tank on a stiff supply at every code, and the bond's common term had been hiding it.
   * The CS current was 2.44 times the CG current against the 2 that n asks for, so the CS tank needed a 1.3 kohm resistor against 10 kohm on the CG tank to balance. Its resistor then set a larger share of its loss, and the resistor corner moved the two tanks apart by about 0.5 dB between ss and ff.
   * The CS tank returns twice the CG tank's trim capacitance to vss, so the two tanks' supply currents leave about 11 mS per volt of tank swing in the decoupling, and the bond's impedance puts that back on both tanks as a common term. Moving capacitance of the CG tank from vdd to vss cancels the reactive part at mid code; doubling the decoupling halves the whole term.
   * The phase of the CG current lagged the CS current's by about 5 degrees, which an offset of the CG tank's resonance had been covering at the cost of a gain slope across the band.

   The fix: M1 from 42.5 to 48 um, which brings the CG current to half the CS current and its phase in line; the CG tank resistor at twice the CS tank's (5.2 and 2.6 kohm, so both tanks keep the same resistor share and the same loaded Q within 7%); 305 fF of the CG tank's capacitance returned to vss (xcxp) with xcfp cut to 0.25 pF; the decoupling doubled to 32 pF in four 73.5 um cap_cmim; and the fixed caps re-centred so that the CG tank sits 0.3% above the CS tank, which centres the phase. Halving both resistors' loss from the first 2.6 and 1.3 kohm moved the balance by less than 0.02 dB and lowered the LNA noise figure at tt from 3.515 to 3.478 dB, because the tank resistors' noise is not cancelled.

   .. list-table:: Worst balance of the trim search's 20 samples at each corner, code it picks, 4.9 to 5.1 GHz, bond and stiff supply
      :header-rows: 1

      * - Tree
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - landed tanks, no port (commit aa8a497)
        - 1.36 dB, 6.07 deg
        - 1.59 dB, 6.33 deg
        - 1.61 dB, 5.80 deg
        - 1.08 dB, 5.80 deg
      * - rebalanced tanks with the port (commit 62591ac)
        - 0.52 dB, 5.63 deg
        - 0.65 dB, 5.40 deg
        - 0.64 dB, 6.13 deg
        - 0.78 dB, 6.48 deg

   The second row is ``signoff sim signoff/coquina_rx.toml trim --corner tt,ss_hot,ss_cold,ff_cold -j 6`` on the tree of commit 62591ac. Its nominal runs picked codes 3, 1, 1 and 6; at ff_cold some samples picked code 5. The doubled decoupling and the rebalanced tanks raise the core to 47,313 um2 (``signoff run signoff/lna.toml``, lna.area_um2), from 29,668 um2, most of it the decoupling block and the columns it pushes out; there is empty area below the CG column and beside Cin that only a new floorplan would reclaim.

Trim step for a spare code at each end
   The trim unit's MIM went from 5.24 to 5.7 um (42 to 50 fF), which raises the step by about 20% (1.51% at ff_cold to 2.18% at ss_cold). On the tree of commit 62591ac the trim search picks code 3 at tt, code 1 at ss_hot, ss_cold, ss_cold_high and ff_wcs, and code 6 at ff_cold, ff_hot_low and ss_bcs (``signoff sim benches/oneoff.toml trim --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0``), so codes 0 and 7 stay spare at every corner and crossing. Before, the corners spanned 5.7 codes and ss_bcs picked code 7.

Shorts and DRC while drawing the rebalanced tanks
   LVS found trim2 joined to trim0 once the CG column grew: the bit lines joined under the decoupling block sat at the CG column's last row height, which fell within 0.25 um of a CS row's trim0 line. Both columns' trim rows now share one grid, so each joining line meets only its own bit. DRC found M1's TopVia1 array 0.42 um from its TopMetal1 edge once M1's fingers changed (TV1.d), and the gate feeds now keep their cuts inside the enclosure. The first extraction with the new sizes read 24 degrees of balun error at tt (lna_ac on the tree of commit 98eec57), because the CG tank's placeholder caps put it at 4.90 GHz against 5.01 GHz for the CS tank; re-centring the fixed caps took it to 1.7 degrees (lna_ac at tt on the tree of commit 62591ac).

Resistor sizes that the layout could not take
   The CG resistor at 1 by 20 um put its landing 0.2 um from a Metal3 bit line (M3.b), and the pair at 0.5 by 10 and 1 by 10 um narrowed the CS column enough to bring cg4 within 1.19 um of the decoupling block's TopMetal1 (TM1.b). cg4 now keeps the TopMetal1 space from the block whatever the column's width, and the resistors are 0.5 by 10 um (CG) and 1 by 10 um (CS).

Resistance of the rebalanced core
   ``make rc`` on the tree of commit 0cdc8e3 extracted the lna cell with wire and via resistance and ran its testbenches beside the capacitance-only extraction, without mismatch, in 1 min 31 s. Every LNA row holds with resistance, and the LNA gain stays within 0.5 dB.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Capacitance only
        - With resistance
      * - LNA gain, port to tanks (lna_ac)
        - tt
        - 18.70 dB
        - 18.24 dB
      * - LNA gain, port to tanks (lna_ac)
        - ss_hot
        - 14.94 dB
        - 14.70 dB
      * - balun gain and phase error, code 3, 5.0 GHz (lna_ac)
        - tt
        - 0.21 dB, 1.66 deg
        - 0.37 dB, 0.57 deg
      * - balun gain and phase error, code 3, 5.0 GHz (lna_ac)
        - ss_hot
        - 0.01 dB, 2.96 deg
        - 0.23 dB, 2.29 deg
      * - LNA noise figure (lna_noise)
        - tt
        - 3.48 dB
        - 3.54 dB
      * - LNA noise figure (lna_noise)
        - ss_hot
        - 4.53 dB
        - 4.57 dB
      * - S11 in rx_core, worst code (lna_sp)
        - tt
        - -18.62 dB
        - -19.49 dB
      * - S11 in rx_core, worst code (lna_sp)
        - ss_hot
        - -19.07 dB
        - -19.42 dB
      * - S11 of the core alone (lna_match)
        - tt
        - -18.98 dB
        - -19.78 dB
      * - S11 of the core alone (lna_match)
        - ss_hot
        - -19.32 dB
        - -19.69 dB

   The path resistances of the RF nets are those of the redraw within 0.1 ohm (rfin to the M1 sources 1.85 ohm, lna_outp to the M3 drains 4.19 ohm, lna_outn to the M4 drains 1.41 ohm), and the new vss cap's bottom plate reaches the vss pin through 0.49 ohm, against its 104 ohm of reactance at 5 GHz. The LNA noise figure at tt reads 3.54 dB with resistance, above the 3.5 dB stretch, which is judged on the capacitance-only extraction like every row. The chain with resistance (``make rc-chain``) was not run again.

Crossings with the protected port and the balanced tanks
   The benches of ``make crossings`` were run once on the tree of commit 0cdc8e3, side by side, as ``signoff sim benches/oneoff.toml lna_ac lna_sp trim tia_loop tia_start chain --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 4``. Every row they measure is met, and the trim search picks code 1 or 6 at every crossing, so a spare code remains at each end. The stretch gain of 30 dB, set at tt alone, reads 30.48 dB at ss_bcs.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold_high
        - ff_hot_low
        - ss_bcs
        - ff_wcs
      * - conversion gain
        - 36.20 dB
        - 32.79 dB
        - 30.48 dB
        - 37.66 dB
      * - supply current
        - 14.99 mA
        - 15.11 mA
        - 13.08 mA
        - 17.05 mA
      * - worst S11 in rx_core
        - -18.14 dB
        - -18.38 dB
        - -17.77 dB
        - -15.60 dB
      * - trim code, resonance left
        - 1, 0.24 steps
        - 6, 0.48 steps
        - 6, 0.34 steps
        - 1, 0.15 steps
      * - balance at that code, both supplies, no mismatch
        - 0.32 dB, 4.70 deg
        - 0.29 dB, 4.40 deg
        - 0.51 dB, 4.06 deg
        - 0.48 dB, 5.48 deg
      * - TIA margins, differential and common mode
        - 85.1, 67.4 deg
        - 79.5, 62.6 deg
        - 79.6, 62.7 deg
        - 85.2, 67.4 deg
      * - TIA headroom, start-up error
        - 165 mV, 0.71 mV
        - 78.8 mV, 2.21 mV
        - 59.5 mV, 0.85 mV
        - 189 mV, 0.96 mV
      * - quad terminal voltage
        - 1.212 V
        - 0.954 V
        - 1.045 V
        - 1.132 V
      * - vcm
        - 0.307 V
        - 0.255 V
        - 0.238 V
        - 0.330 V

   vcm leaves the 0.25 to 0.31 V window at ss_bcs and ff_wcs as before, with the TIA's headroom still at least 59.5 mV.

Long runs on the protected, rebalanced core
   ``make sweeps`` ran at tt on the tree of commit bc09620, whose core differs from the final one only by the antenna diode on g3: its code and band runs extracted the core with the diode, and its IF and compression runs the core with the TopMetal2 jump that replaced it (0cdc8e3), which moved no RF figure by more than 0.001 dB. It took about 58 minutes with three runs at a time, most of it beside a clean-clone CI run. ``make plots`` then drew the pictures from it and from the model bench of ``make bench BENCH=model CORNER=tt`` on the tree of commit bc09620. ``make twotone`` was not run again, and the committed two-tone picture stays the release's.

   .. list-table::
      :header-rows: 1

      * - Figure at tt
        - Result
      * - worst S11 over 4.9 to 5.1 GHz, codes 0 to 7
        - -24.1 dB (code 6) to -18.6 dB (code 0)
      * - LNA gain at 5.010 GHz, codes 0 to 7
        - 16.86, 17.99, 18.70, 18.70, 18.04, 16.99, 15.82, 14.59 dB
      * - tank resonance, codes 0 to 7
        - 5.317, 5.208, 5.100, 5.004, 4.915, 4.832, 4.755, 4.680 GHz
      * - conversion gain at LO 4.90, 4.95, 5.00, 5.05, 5.10 GHz
        - 35.69, 35.82, 35.75, 35.48, 35.06 dB
      * - conversion gain at an IF of 2.5, 5, 10, 20, 40 MHz
        - 36.89, 36.63, 35.75, 33.34, 28.98 dB
      * - gain fall at -45, -36, -32, -30, -28, -26, -24, -20 dBm
        - 0.003, 0.036, 0.205, 0.665, 1.760, 3.231, 4.880, 8.431 dB
      * - input 1 dB compression point
        - -29.39 dBm

   The compression is still set by the TIA's output swing, as in the release (R29 of the design review, taken with the Q channel): read as a cubic the falls give -10.4 dBm at -45 dBm and -12.2 dBm at -36 dBm, beside the model's IIP3 of -10.76 dBm at tt.

CI time with the balance rows
   ``.ci/run`` on a clean clone at commit 441b8b6 with an empty HOME took 26 min 26 s of wall time with -j 8 and ended SIGNOFF PASS on both configurations, while ``make sweeps`` held three cores. The spec check of signoff/coquina_rx.toml took 944 s and its two fault runs 511 s, and signoff/lna.toml took about one minute with its two faults. From the run folders' file times the spec check spent about 45 CPU-minutes on the model, 44 on the chain, 25.5 on the trim search's 84 runs, 3.6 on lna_ac's 80 samples and under 2 each on lna_kick, tia_loop, tia_start and lna_sp. The chain and the model took about 11 minutes a corner under that load, against 7 to 9 alone. The same tree's install stage, pytest and ``make antenna`` also passed in another clean clone under a PATH without the user-installed Python, where build/venv was made from the system's python3 3.13. The whole ``.ci/run`` at commit 9cd3601, whose circuits and testbenches are those of 441b8b6, ran under that PATH with ``env -i`` and an empty HOME on an otherwise idle machine in 20 min 56 s and ended SIGNOFF PASS on both configurations (spec check 675 s, fault runs 463 s).

Balance at every code
   The nominal run of the trim search at tt in the clean-clone run at commit 441b8b6 prints the balun balance at every code, at 4.9, 5.0 and 5.1 GHz, on the bond and on a stiff supply, as the magnitude of the gain imbalance and the deviation from 180 degrees. The search picks code 3 there. The largest figures sit at the codes furthest from the one picked, where the tanks are detuned by two to four steps.

   .. list-table::
      :header-rows: 1

      * - Code, supply
        - 4.9 GHz
        - 5.0 GHz
        - 5.1 GHz
      * - 0, bond
        - 0.20 dB, 0.7 deg
        - 0.14 dB, 0.6 deg
        - 0.04 dB, 0.7 deg
      * - 0, stiff
        - 0.34 dB, 1.7 deg
        - 0.24 dB, 1.8 deg
        - 0.10 dB, 2.2 deg
      * - 1, bond
        - 0.13 dB, 0.5 deg
        - 0.04 dB, 0.6 deg
        - 0.09 dB, 1.1 deg
      * - 1, stiff
        - 0.30 dB, 1.6 deg
        - 0.17 dB, 1.9 deg
        - 0.03 dB, 2.7 deg
      * - 2, bond
        - 0.05 dB, 0.3 deg
        - 0.08 dB, 0.7 deg
        - 0.20 dB, 1.7 deg
      * - 2, stiff
        - 0.26 dB, 1.3 deg
        - 0.11 dB, 1.9 deg
        - 0.00 dB, 3.2 deg
      * - 3, bond
        - 0.10 dB, 0.8 deg
        - 0.21 dB, 1.7 deg
        - 0.25 dB, 3.2 deg
      * - 3, stiff
        - 0.15 dB, 1.6 deg
        - 0.04 dB, 2.8 deg
        - 0.03 dB, 4.3 deg
      * - 4, bond
        - 0.23 dB, 1.2 deg
        - 0.28 dB, 2.6 deg
        - 0.22 dB, 4.2 deg
      * - 4, stiff
        - 0.06 dB, 1.9 deg
        - 0.01 dB, 3.4 deg
        - 0.08 dB, 4.8 deg
      * - 5, bond
        - 0.28 dB, 2.3 deg
        - 0.24 dB, 3.8 deg
        - 0.11 dB, 4.9 deg
      * - 5, stiff
        - 0.03 dB, 2.7 deg
        - 0.07 dB, 4.1 deg
        - 0.17 dB, 5.1 deg
      * - 6, bond
        - 0.28 dB, 3.5 deg
        - 0.16 dB, 4.7 deg
        - 0.00 dB, 5.4 deg
      * - 6, stiff
        - 0.05 dB, 3.4 deg
        - 0.14 dB, 4.5 deg
        - 0.25 dB, 5.2 deg
      * - 7, bond
        - 0.19 dB, 4.6 deg
        - 0.04 dB, 5.3 deg
        - 0.11 dB, 5.6 deg
      * - 7, stiff
        - 0.11 dB, 4.1 deg
        - 0.22 dB, 4.9 deg
        - 0.33 dB, 5.3 deg

Two copies of the core drawn at once
------------------------------------

A ``.ci/run`` on a clean clone at commit bf850b5, started with a bare system PATH and an empty HOME, failed the fault lna_antenna_mend with an error and not a catch. signoff draws the clean and the planted copy side by side, and the clean copy's ``make layout`` stopped in the kit's PCell library, which at every start writes /tmp/bondpad_code_pre.py, loads it and deletes it, so the other copy had deleted it first. Four draws started together in one tree lost it once. Each tree's draws now set TMPDIR to build/tmp (Makefile, DRAW), and four draws started together with a folder each all finished. The layout itself is unchanged.

Long slots in the tank sheets
-----------------------------

Each tank sheet had one closed slot of 2 um between two TopMetal2 stripes 15 um wide, running 68.5 um on the CG tank and 112.6 um on the CS tank. The kit's TM2.bR asks for 5 um beside a line wider than 5 um over a run of more than 50 um. The kit's deck found no violation on them, because its check of the rule passes over a space inside one polygon, and so did signoff's drc. Slots longer than 48 um are now cut by 3 um bridges into equal pieces, two of 32.8 um on the CG tank and three of 35.5 um on the CS tank, which leaves the stripes, their via fields and the sheet's outline as they were. ``make wide-space`` checks TM2.bR with the spaces inside one polygon on every drawn cell, and the planted case lna_slot_bridges, which draws the slots whole again, makes it report the two slots (``signoff run signoff/lna.toml`` on the tree of commit 14ac8da, faults).

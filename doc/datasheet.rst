Datasheet
=========

coquina-rx is the I-channel receive front end of a 5 GHz WLAN radio, delivered as analog IP on IHP SG13G2 at 1.2 V. It takes a single-ended 50 ohm antenna signal from 4.9 to 5.1 GHz and delivers a differential baseband voltage. A noise-cancelling balun LNA amplifies the signal onto two tuned tanks, a differential gm stage turns the tank voltage into current, a double-balanced passive quad driven by an AC-coupled LO commutates that current to baseband, and a two-stage Miller transimpedance amplifier turns it back into a voltage. A plain current mirror from one reference current at ibias biases every block. Every device is an sg13_lv transistor, an rppd resistor or a cap_cmim capacitor, except the three LNA inductors, which are lumped models with a Q of 10 at 5 GHz, because the kit has none. They are placed outside the drawn core.

The LNA is a common-gate/common-source balun. The common-gate device sets the 50 ohm match and drives one tank, and the common-source device drives the other in antiphase. The channel noise of the common-gate device reaches both tanks in phase and cancels at the differential output. A capacitor from the common-source device's drain to the common-gate device's gate boosts the common-gate transconductance by 1 + A, where A is the gain from the input to that drain, so the match is met with less current in the common-gate device. The current saved goes to the common-source device, whose tank has half the impedance of the other (half the inductance, twice the capacitance and twice the trim array), which keeps the two outputs balanced and lowers its own noise contribution. On the schematic at tt, the common-gate device contributes 0.68% of the LNA output noise and the common-source device 24.2% (``make noise-parts`` on a copy of the tree at commit 622d19c).

The tanks' fixed capacitors sit across their inductors, from each tank to vdd, so that the circulating current of the tanks stays off the supply, and 32 pF of cap_cmim between vdd and vss beside the tank pins carries what returns through it. The common-gate device runs half the common-source device's signal current, a 5.2 kohm rppd across the common-gate tank is the 2.6 kohm rppd across the common-source tank scaled by two, and 305 fF of the common-gate tank's capacitance returns to vss, which evens the two tanks' currents into vss at mid code. The tanks are therefore balanced on their own, and a stiff supply and the bond below read alike within about 0.4 dB. Every figure assumes that bond, 1 nH and 0.3 ohm in vdd and 0.1 nH in vss, and a bond with less inductance or more decoupling off the chip only helps.

Each tank carries a 3-bit switched cap_cmim array built from one unit cell of 50 fF, seven units on the common-gate tank and fourteen on the common-source tank. One code on trim2 to trim0 sets both arrays, and capacitance rises with the code. The conversion gain is specified at the default code 3, so an untrimmed part meets it. The trim search measures the LNA gain at 4.9, 5.0 and 5.1 GHz for every code and keeps the flattest, and it judges the balun balance at the code it picks across the band on the bond and on a stiff supply. On the extracted core it picks code 3 at tt, code 1 at ss_hot and ss_cold and code 6 at ff_cold, and code 1 or 6 at each of the four crossings, so codes 0 and 7 stay spare at every corner (design notes, section Protected port and balanced tanks).

The gm stage is a differential common-source pair, AC-coupled from the tanks and to the quad, at 2.1 mA a side. The quad's four NMOS switches take the LO through coupling capacitors, and their gate bias comes from a diode-connected replica of a switch, so that both switches of a pair are off near each LO crossing. The transimpedance amplifier has a PMOS input pair, 880 ohm and 8.6 pF of feedback on each side for a pole near 20 MHz, a 2 pF shunt capacitor at each input that absorbs the current at the LO rate, and resistive common-mode feedback that holds its inputs, its outputs and the quad's terminals at vcm.

The LNA core is drawn by layout/lna.py from the kit's PCells, 226.4 by 209.0 um (47,313 um2). In the sign-off run it showed no DRC violation (signoff's DRC runs neither the density nor the antenna rules) and matched its schematic in LVS, and ``make antenna`` ran the kit's antenna deck on it with no violation. The slots that split its TopMetal2 tank sheets into stripes are cut by bridges into runs of at most 48 um, and ``make wide-space``, which checks the kit's TM2.bR with the spaces inside one polygon that the kit's deck passes over, finds no violation on it (``make wide-space`` on the tree of commit 14ac8da). The cascode gate cap's TopMetal1 plate reaches M3's gates through a jump up to TopMetal2, which keeps it off the gates while TopMetal1 is etched. Its via fields are sized to their wires, and extracted with wire and via resistance (``make rc``, outside sign-off) its LNA gain stays within 0.5 dB of the capacitance-only figure at tt and ss_hot (design notes, section Protected port and balanced tanks). Every testbench that holds the LNA simulates the netlist extracted from this layout. The other blocks are simulated as their schematics with estimated wire loads.

Figures quoted in this text outside the tables were printed by the testbenches of ``make test`` on a clean clone at commit 441b8b6, unless another run is named.

Pins
----

The table gives the pins of the cell rx. The cell rx_core inside it also brings out the quad's gate bias (vb_lo, vb_lop and vb_lon), which rx ties together and the static testbenches split to hold one LO phase on. The output level is vcm as printed by tia_loop at the four sign-off corners, and the switch terminal voltage is the row gate_stress.

.. list-table::
   :header-rows: 1
   :widths: 14 10 36 40

   * - Pin
     - Direction
     - Level
     - Testbench condition
   * - rfin
     - input
     - 0 V DC, held by the source inductor to vss, with the kit's ESD diodes to vdd and vss
     - 50 ohm source, 5.010 GHz tone at -45 dBm available
   * - lop, lon
     - input
     - AC-coupled to the switch gates, whose largest terminal voltage stays below 1.32 V only when the LO starts from its 0.5 V mean. An LO that starts from rest or from a logic level lifts the switch gates above 1.32 V on its first edges (1.525 V at ss_cold, design review, finding R28), which fails gate_stress
     - 5.000 GHz square wave, 0 to 1.0 V at each EMF, 20 ps edges, 50 ohm per side. The EMF sits at its 0.5 V mean for the operating point and starts toggling at t = 0
   * - ibias
     - input
     - current into a diode-connected NMOS to vss
     - 100 uA from a current source with 1 Mohm and 1 pF in parallel
   * - trim2, trim1, trim0
     - input
     - static, 0 or vdd, trim2 the MSB
     - through 1 kohm, code 3 (011) unless the trim search sets another
   * - outp, outn
     - output
     - DC at vcm, 0.272 to 0.289 V over the four corners
     - 10 kohm rppd across the pair and 1 pF cap_cmim from each pin to vss
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - the corner's vdd through 0.3 ohm and 1 nH
   * - vss
     - supply
     - 0 V
     - testbench ground through 0.1 nH

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V, 1.20 V typical
   * - Temperature
     - -40 to 85 C
   * - RF input
     - 4.9 to 5.1 GHz, single-ended into 50 ohm
   * - LO drive
     - 5.000 GHz differential square wave, 0 to 1.0 V at each EMF, 20 ps edges, 50 ohm per side, started from its 0.5 V mean
   * - Bias current
     - 100 uA into ibias
   * - Trim code
     - 0 to 7, default 3
   * - Output load
     - 10 kohm rppd across outp and outn, 1 pF cap_cmim from each to vss
   * - Supply bond
     - 1 nH and 0.3 ohm in vdd, 0.1 nH in vss, for example one bond wire on vdd and several in parallel or a down-bond on vss

Every row is judged at the four corners below unless it names fewer. The corner of the resistors, capacitors and HBTs follows the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - res, cap, hbt
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

The whole receiver draws 14.95 mA at tt, 13.04 mA at ss_hot, 12.47 mA at ss_cold and 17.10 mA at ff_cold (chain).

The shortest testbench of each block was also run once, outside sign-off, at four crossings of the ranges: ss_cold_high (ss and wcs passives at 1.32 V and -40 C), ff_hot_low (ff and bcs passives at 1.08 V and 85 C), ss_bcs (ss and bcs passives at 1.08 V and 85 C) and ff_wcs (ff and wcs passives at 1.32 V and -40 C), on the tree of commit 0cdc8e3. Every row that these testbenches measure was met there, the balun rows without mismatch, and the trim search picks code 1 or 6 at each, so a spare code remains at each end. The stretch gain of 30 dB, which is set at tt alone, read 30.48 dB at ss_bcs. vcm read 0.238 V at ss_bcs and 0.330 V at ff_wcs, outside its 0.25 to 0.31 V window, while the transimpedance amplifier kept 59.5 and 189 mV of headroom there. The design notes (section Protected port and balanced tanks) give every figure.

Antenna port and integration
----------------------------

rfin carries the kit's diodevdd_2kv and diodevss_2kv, in the leaf cell rf_esd beside the source inductor, which steer a discharge on rfin into vdd or from vss. The kit names the pair for 2 kV HBM. The IP holds no clamp between vdd and vss, because the kit's gate-grounded nmoscl clamps conduct only after a snapback that their models leave out. The discharge path from vdd to vss is therefore the SoC's RC-triggered supply clamp, a condition of integration. The port's protection level was not simulated, since the kit's diode and clamp models hold no breakdown path that a testbench could show. rf_esd stays a schematic, because signoff's LVS does not take the kit's ESD devices.

Every figure assumes an 80 by 80 um RF pad on TopMetal2 alone, 30.7 fF to substrate from the kit's extraction values, and 30 fF of wire on rfin, with the diodes' 55 fF at the operating point. A pad stacked down to lower metals adds several times that capacitance and detunes the input match, which the 2.5 nH source inductor is centred for.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition of integration
     - Value
   * - Supply clamp
     - RC-triggered clamp between vdd and vss in the SoC's pad ring, rated for the discharge that the diodes pass into vdd
   * - RF pad
     - 80 by 80 um on TopMetal2 alone, no lower metal under it
   * - Supply bond
     - 1 nH and 0.3 ohm in vdd, 0.1 nH in vss, or less
   * - Inductors
     - Ls 2.5 nH, Lp 1.05 nH and Ln 0.525 nH beside the core, each with a Q of 10 at 5 GHz, as every figure assumes. With a higher Q, such as 30, the flatness after trim fails its 1.5 dB limit

Figures
-------

The table of figures is generated by ``python3 -m coquina.datasheet`` from the values that ``signoff run`` wrote for the receiver's configuration and for the LNA core's own in ``make test`` on a clean clone at commit 441b8b6, where both configurations ended SIGNOFF PASS. Its first line names the run. Each figure names its source: the model, the schematic or the extracted layout. Extracted layout means that the LNA is the netlist extracted from its drawn layout, with every other block as its schematic. tia_loop and tia_start hold the LNA cell as a load on their supply, extracted like everywhere else, while the amplifier they judge is a schematic. The row s11 appears twice, once in rx_core (lna_sp) and once for the LNA core alone with its inductors, its bias current and the gm stage as its load (lna_match).

Limits are the specification's, except those of the project's own rows gate_stress, trim_offset, balun_trimmed_gain, balun_trimmed_phase, tia_startup and tia_headroom. Min and Max are taken over every corner of the row and, for a sampled row, over every mismatch sample of every corner. A sampled row gives the worst of its tt samples as its typical figure and names the sample of its worst value. A row judged at tt alone, such as the two stretch goals, gives its tt figure. A row that reads not measured was not run and stands in the pending list with its reason.

.. include:: datasheet_figures.rst

.. list-table:: Rows of the table of figures
   :header-rows: 1
   :widths: 28 72

   * - Row
     - Measured as
   * - ``function_tt``, ``function``
     - IF tone power over the residual power at the differential output, chain transient, at tt and at every corner
   * - ``conversion_gain``
     - RF port voltage to the differential output at a 10 MHz IF and code 3, fitted over one IF period from 60 to 160 ns
   * - ``s11``
     - worst input reflection from 4.9 to 5.1 GHz over all eight codes
   * - ``noise_figure``
     - DSB noise figure, estimated by the model
   * - ``iip3``
     - in-band IIP3 at the RF port, from the model's cascade of gm3 fits to DC sweeps
   * - ``supply_current``
     - average supply current over the measured IF period
   * - ``trim_flatness``
     - after the trim search, worst LNA differential gain at 4.9 or 5.1 GHz against 5.0 GHz
   * - ``balun_gain_imbalance``, ``balun_phase_imbalance``
     - LNA output amplitude ratio, and deviation of the output phase difference from 180 degrees, at 5 GHz and code 3 with mismatch
   * - ``model_agreement``
     - magnitude of the model's conversion gain less the chain transient's, at the same corner
   * - ``tia_stability``, ``tia_cm_stability``
     - phase margin of the differential and common-mode loops, from the unwrapped loop phase referred to DC
   * - ``lna_stability``
     - fall of the LNA output ringing from 1 ns to 4 ns after a short kick at rfin
   * - ``conversion_gain_stretch``, ``lna_noise_figure_stretch``
     - stretch goals at tt, printed and gating nothing. The LNA noise figure is a plain RF .noise at 5 GHz
   * - ``gate_stress``
     - largest \|Vgs\|, \|Vgd\|, \|Vgb\| or \|Vds\| of a quad switch over the whole chain transient, with the LO started from its 0.5 V mean
   * - ``trim_offset``
     - tank resonance left after the trim search, in trim steps of that corner
   * - ``tia_startup``
     - worst distance of either output from vcm 1 us after power-up and after a start with both outputs at vdd
   * - ``tia_headroom``
     - smallest Vsd less Vdsat of the tail, input pair and output devices of the transimpedance amplifier

Model and noise figure
----------------------

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise of the clocked quad cannot be simulated. The DSB noise figure is therefore an estimate made by the model (coquina/model.py), which runs its own block testbenches at the corner it is given, on rx_core with the lop switches held on and the LNA extracted from its layout.

The LNA's gain for the gain cascade is V(tanks)/V(rfin) from an .ac at 5.010 GHz, and its noise factor comes from RF .noise at 5 GHz referred to the source EMF. The gm stage's figure is the current into the held-on switches, read through a zero-volt source in each RF pin of the quad, per volt of tank difference, with its own and the switches' drain noise from RF .noise at 5 GHz. Cp is Im(Y)/omega at 5 GHz of each RF node of the quad with both LO phases off, and the TIA's transimpedance, input noise and DC transfer are taken with a noiseless 1/(2 f_LO Cp) across its inputs, the source that the running quad presents. The noise of the tank-filtered LNA converts at the LO fundamental from both sidebands, like the signal. The broadband noise of the gm stage and the switches folds from every odd harmonic, pi^2/8 above its fundamental conversion, and the TIA's noise sits at the IF. The mixer's noise referred to the gm input follows eq. (8) of "A 5 GHz 7.2 dB NF low power direct conversion receiver front-end with balun LNA" (section 3.2.2), and it cascades with the LNA by Friis, halved because the signal and the source's noise arrive in both sidebands.

The IIP3 cascades the intercepts of third-order fits by the intercept rule. The CG and CS devices and the two gm devices are each swept alone about their own gate bias, with their other terminals held at the operating point, and each is weighted by its drive at 5.010 GHz and by its share of its block's output. The TIA's DC transfer is fitted over 100 uA of differential input current either way, with 1/(2 f_LO Cp) across its inputs, because it sets most of the cascade's IIP3. The quad's switches are left out. The model also prints the resonance of every trim code from an AC sweep and the LNA gain that the code 3 resonance predicts at 5.010 GHz, and it runs the chain transient itself to print its conversion gain error.

The table below is generated by ``python3 -m coquina.model_table`` from the model's log at each corner and names its run.

.. include:: datasheet_model.rst

The two-tone transient of ``make twotone`` does not resolve the third-order products, so it neither confirms nor contradicts the model's IIP3 (design notes, section Long runs at tt). The single-tone compression of ``make sweeps`` at tt (on the tree of commit bc09620 and the jump of 0cdc8e3, design notes, section Protected port and balanced tanks), read as a cubic, gives an intercept of -10.4 dBm at -45 dBm and -12.2 dBm at -36 dBm, beside the model's -10.8 dBm at tt.

Plots
-----

.. figure:: plots/conversion_gain.png

   Conversion gain over the band at a 10 MHz IF and over the IF at a 5.000 GHz LO, at tt with the extracted LNA, the protected port and the bond (``make sweeps`` on the tree of commit bc09620, whose core differs from the final one only by the antenna diode that the TopMetal2 jump replaced on g3 (its IF and compression runs extracted the core with the jump), drawn by ``make plots``). The input 1 dB compression point from the same run is -29.4 dBm.

.. figure:: plots/s11.png

   S11 at each trim code, at tt with the extracted LNA and the protected port (``make sweeps`` on the tree of commit bc09620, whose core differs from the final one only by the antenna diode that the TopMetal2 jump replaced on g3 (its IF and compression runs extracted the core with the jump), drawn by ``make plots``).

.. figure:: plots/lna_gain.png

   LNA differential gain at each trim code, at tt with the extracted LNA and the protected port (``make sweeps`` on the tree of commit bc09620, whose core differs from the final one only by the antenna diode that the TopMetal2 jump replaced on g3 (its IF and compression runs extracted the core with the jump), drawn by ``make plots``).

.. figure:: plots/noise.png

   Shares of the excess noise of the DSB noise figure, from the model at tt (model_noise.csv of ``make bench BENCH=model CORNER=tt`` on the tree of commit bc09620, whose core carried the antenna diode that the jump replaced, drawn by ``make plots``).

.. figure:: plots/twotone.png

   Two-tone transient at tt with the release's extracted LNA (``make twotone`` on the release, whose picture was committed at 7f63be4, not run again since the redraw, the protected port or the rebalanced tanks; ``make plots`` leaves it out, and the committed picture is the release's). The third-order products are not resolved by the transient, so no valid IIP3 comes from this run (design notes, section Long runs at tt).

.. figure:: plots/lna_layout.png

   The drawn LNA core, 178.8 by 165.9 um (``make layout-plot``).

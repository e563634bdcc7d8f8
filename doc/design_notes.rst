Design notes
============

These notes keep each design failure met while building the receiver, with its cause and fix, and the one-off runs that the benches in CI do not repeat. Every figure is from the schematic at tt unless it says otherwise, and each note names the run that gave it. Scratch decks are copies of the named bench under build/, run with ngspice directly, and are not kept.

First cut at the typical corner
-------------------------------

LNA tanks off frequency in rx_core
   The LNA was first sized in a bench of its own, with an ideal 100 fF stand-in for the gm stage. That stand-in left out the gm stage's 8 kohm gate feeds, and rx_core adds wire loads, so inside rx_core the tanks read 1.1 dB and 3.5 degrees apart. The fixed tank caps and M1 were retuned inside rx_core, where every bench now sizes them (lna_ac by ``signoff sim`` at tt, against a scratch LNA-only deck).

Balun balance drifting at the cap corners
   The CS cascode loads its tank about 4.6 times as much as the CG cascode loads its own, not twice, so the loaded Q of the two tanks differed (about 9.2 against 7.8) and a common detuning at the cap corners turned into up to 5 degrees of phase error. A 0.8 kohm rppd across the CG tank evens the Q, and a wider M1 restores the gain balance. Before mismatch the corner error is now 3 degrees or less (lna_ac by ``signoff sim`` at each corner).

Cascode gates at vdd
   A replica stack for the LNA cascode gates near 1.0 V had no headroom under the PMOS mirror output at 1.08 V. The cascode gates are fed from vdd through rppd and decoupled with cap_cmim instead, which keeps every |Vgs| at or below vdd. The 1.0 V and 1.08 V are design values, not a simulated figure.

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

CI time
-------

The whole ``signoff run signoff/coquina_rx.toml`` took 1 min 39 s of wall time with -j 8 and 4 min 59 s with -j 2 on this 8-core machine (9 min 35 s of CPU), well inside the 30 minute aim. The chain transient is the longest single run at about 1 min 30 s a corner.

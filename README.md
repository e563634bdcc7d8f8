# coquina-rx

coquina-rx is the I-channel receive front end of a 5 GHz WLAN radio, delivered as analog IP on IHP SG13G2 at 1.2 V. It takes a single-ended 50 ohm antenna signal from 4.9 to 5.1 GHz, amplifies it in a noise-cancelling common-gate/common-source balun LNA, converts it to current in a differential gm stage, commutates that current in a passive switching quad driven by an AC-coupled LO, and turns it back into a differential baseband voltage in a two-stage Miller transimpedance amplifier. The LNA's common-gate gm is boosted by a capacitor from the common-source path to the common-gate gate, and its two tanks share one 3-bit capacitor trim code.

```
          vdd     vdd                                  lop/lon (AC-coupled)
           |       |                                        |
          Lp      Ln                                        v
rfin --+-- lna ===(tank p/n, 3-bit trim each)=== gm ==(C)== quad ==== tia_amp + tia_net ==> outp/outn
       |    ^                                               |
      Ls   bias (plain mirror from ibias, rppd)  -----------+---- vcm, vb_lo
       |
      vss
```

Every circuit is a hand-written SPICE subcircuit in spice/ on the kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors, and rfin carries the kit's 2 kV ESD diode pair (spice/rf_esd.spice). The three LNA inductors are lumped models with a Q of 10 (spice/inductor.spice), because the kit has none, and every figure assumes that Q (datasheet, section Antenna port and integration).

## Results

Figures from `make test` on a clean clone at commit 441b8b6, which ran `signoff run` on signoff/coquina_rx.toml and signoff/lna.toml, with an empty HOME, in 26 min 26 s with -j 8 while `make sweeps` held three of the cores. Every bench feeds vdd through 0.3 ohm and 1 nH and vss through 0.1 nH, the bond that the IP assumes, and the IP carries 32 pF of its own decoupling. rfin carries the kit's ESD diodes and an 80 um pad's 30.7 fF in every bench that holds the port. The LNA is simulated as the netlist extracted from its drawn layout in every bench that holds it, tia_loop and tia_start included, where it loads the TIA's supply. The other blocks are simulated as their schematics with estimated wire loads. The balun rows are the worst of 20 mismatch samples at each corner.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| conversion gain, 10 MHz IF, default code | at least 25 dB | 35.7 dB | 30.5 dB (ss_hot) | extracted LNA, chain transient |
| IF purity at the output | at least 20 dB | 44.3 dB | 43.2 dB (ff_cold) | extracted LNA, chain transient |
| supply current | at most 20 mA at tt | 14.9 mA | | extracted LNA, chain transient |
| S11, 4.9 to 5.1 GHz, every code, in rx_core | at most -8 dB | -18.6 dB | -16.0 dB (ff_cold) | extracted LNA, lna_sp |
| S11, 4.9 to 5.1 GHz, every code, LNA core alone | at most -8 dB | -19.0 dB | -17.8 dB (ff_cold) | extracted LNA, lna_match |
| flatness after trim | at most 1.5 dB | 0.43 dB | 0.64 dB (ff_cold) | extracted LNA, trim |
| resonance left after trim | at most 1 step | 0.04 steps | 0.47 steps (ff_cold) | extracted LNA, trim |
| balun gain imbalance, code 3, 5.0 GHz, 20 samples | at most 1 dB | 0.45 dB | 0.52 dB (ff_cold) | extracted LNA, lna_ac |
| balun phase imbalance, code 3, 5.0 GHz, 20 samples | at most 10 deg | 2.9 deg | 4.7 deg (ss_cold) | extracted LNA, lna_ac |
| balun gain imbalance at the trimmed code, 4.9 to 5.1 GHz, bond and stiff supply, 20 samples | at most 1 dB | 0.52 dB | 0.78 dB (ff_cold) | extracted LNA, trim |
| balun phase imbalance at the trimmed code, 4.9 to 5.1 GHz, bond and stiff supply, 20 samples | at most 10 deg | 5.6 deg | 6.5 deg (ff_cold) | extracted LNA, trim |
| TIA differential phase margin | at least 45 deg | 82.0 deg | 80.0 deg (ff_cold) | schematic TIA, extracted LNA on its supply, tia_loop |
| TIA common-mode phase margin | at least 45 deg | 64.9 deg | 61.4 deg (ff_cold) | schematic TIA, extracted LNA on its supply, tia_loop |
| TIA headroom, smallest Vsd less Vdsat | at least 50 mV | 122 mV | 81 mV (ss_hot) | schematic TIA, tia_loop |
| TIA start-up error | at most 20 mV | 1.1 mV | 1.1 mV (tt) | schematic TIA, tia_start |
| LNA ring-down, 1 to 4 ns | at least 20 dB | 56.7 dB | 53.5 dB (ss_cold) | extracted LNA, lna_kick |
| quad terminal voltage, LO started from its 0.5 V mean | at most 1.32 V | 1.08 V | 1.17 V (ss_cold) | extracted LNA, chain transient |
| LNA noise figure (stretch) | at most 3.5 dB at tt | 3.48 dB | | extracted LNA, lna_noise |
| conversion gain (stretch) | at least 30 dB at tt | 35.7 dB | | extracted LNA, chain transient |
| DSB noise figure (estimate) | at most 9 dB | 5.01 dB | 7.58 dB (ss_hot) | model, extracted LNA |
| IIP3 | at least -18 dBm | -10.8 dBm | -10.9 dBm (ff_cold) | model, extracted LNA |
| model against the chain, conversion gain | at most 1 dB | 0.12 dB | 0.57 dB (ff_cold) | model and chain, extracted LNA |

The chain transient starts the LO at its 0.5 V mean. An LO that starts from rest or from a logic level lifts the switch gates above 1.32 V on its first edges (1.525 V at ss_cold, design review, finding R28), so a start from rest fails that row.

Both configurations end SIGNOFF PASS in that run. signoff/lna.toml: the drawn core has no DRC error, matches its schematic in LVS, meets S11 at every corner, its layout fault is caught by LVS and its antenna fault by `make antenna`, which finds no violation on the core itself. signoff/coquina_rx.toml: every row is met at every corner, the planted TIA fault fails tia_stability at every corner (29.8 to 33.5 deg) and the planted gm-stage fault fails noise_figure at every corner (18.2 to 21.9 dB). The crossings, `make rc` and the long runs were run on the same core outside CI (design notes, section Protected port and balanced tanks). What is not built or not met stands in `signoff/pending`, each row with its reason. Only SIGNOFF PASS is signed off.

The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, its source and the run that made it, the model's block figures, and the plots of the long runs.

## Drawn LNA core

![LNA core](doc/plots/lna_layout.png)

layout/lna.py draws the lna cell from the kit's PCells, 226.4 by 209.0 um (47,313 um2 by `signoff run signoff/lna.toml`), reading every device size from spice/lna.spice. The 32 pF decoupling block of four 73.5 um MIMs sits at the top centre between the two tank columns, with lna_outp on the left and lna_outn on the right of the top edge, each beside a vdd pin and its fixed tank cap, and the CG tank's 305 fF cap to vss beside its fixed cap. The CS column is the CG column mirrored and doubled: both trim arrays are built from one unit cell (50 fF MIM, its switch and its hold-down resistor), seven units on the CG tank and fourteen on the CS tank, and the CS strap carries twice the cuts. The devices sit in one band along the bottom, each matched device with a shorted dummy finger at each end and its gate rows contacted along their length and fed from both ends, the mirror diode beside M2 on the same vss plane, and Cin over the rfin pin at the bottom edge. Each tank's TopMetal2 sheet is drawn as stripes between closed 2 um slots, because TopMetal2 over 30 um wide needs slits, and a slot longer than 48 um is cut by 3 um bridges, because the kit's TM2.bR asks for 5 um beside a line wider than 5 um over a run of more than 50 um. The kit's deck, and so signoff's drc, passes over a space inside one polygon for that rule, so `make wide-space` checks it on every drawn cell with the spaces inside one polygon, and finds none on the core (`make wide-space` on the tree of commit 14ac8da). Via fields on every RF path are sized to their wires, and `make rc` shows the core with its wire and via resistance. `make layout` writes build/gds/lna.gds and `make layout-plot` redraws the picture above from it. M3's gate feed reaches the cascode gate cap's TopMetal1 plate, which alone is 220 times the gate area against the kit's antenna limit of 200, only through a TopMetal2 jump beside the gate. The kit's rule is cumulative and TopMetal2 is etched last, so the plate is not on the gate's net while TopMetal1 is etched. A kit antenna diode (dantenna) would also meet the rule, but its model stalls ngspice's power-up transient at 85 C. The netlist that `signoff extract signoff/lna.toml lna` writes holds 186 devices, one for each drawn finger, resistor and capacitor.

## Use

    make sim          # chain transient at tt, prints its figures
    make layout       # draws the LNA core into build/gds/lna.gds
    make antenna      # the kit's antenna deck on every drawn cell, which signoff's drc leaves out
    make wide-space   # the kit's TM2.bR on every drawn cell, with the spaces inside one polygon
    make test         # pytest, make layout, make antenna, make wide-space, signoff run on every configuration in signoff/, then signoff/pending
    make crossings    # the shortest bench of each block at the four crossings, outside CI
    make noise-parts  # the CG and CS devices' shares of the LNA output noise, on the schematic
    make twotone      # two-tone transient of the receiver at tt, outside CI
    make sweeps       # conversion gain over the band and the IF, compression, S11 and LNA gain at every code, at tt
    make plots        # the datasheet's pictures in doc/plots from the long runs and the model's run at tt
    make rc           # the LNA core extracted with wire and via resistance beside its capacitance-only figures, outside CI
    make rc-chain     # the chain at tt with and without that resistance, outside CI

`make bench BENCH=lna_sp CORNER=ss_hot` runs one bench at one corner, and `make bench BENCH=model CORNER=tt` runs the cascade model, which writes build/sim/model/spec/model/tt/model_noise.csv for `make plots`. CI runs `.ci/run`, which installs what it uses and calls `make test`.

Every target that runs Python or signoff first makes build/venv, a virtual environment of the python3 on PATH with numpy, pytest and klayout from PyPI (and matplotlib with Pillow for `make plots`), and puts its bin first on PATH, so the benches' posts run in it too. `make antenna` is the exception: the kit's deck runs under the first python3 on the starting PATH that imports klayout.db, and its report reader uses the standard library alone. On Debian, `python3 -m venv` needs the package python3-venv, which .ci/run installs where it is missing. Every target that simulates draws build/gds/lna.gds first when it is missing or older than layout/lna.py or spice/lna.spice, so `make sim` and `make test` each work first on a fresh clone.

`make rc` copies signoff/coquina_rx.toml and signoff/lna.toml into build/rc with parasitics = "rc" on the lna cell, runs lna_match, lna_ac without mismatch, lna_noise and lna_sp at tt and ss_hot on both extractions, and writes each figure both ways with their difference to build/rc/rc.txt. Below them it gives the resistance of each RF path of the lna cell from the rc-extracted netlist, from `python3 -m coquina.paths`, between the device terminals that it finds by their nets. Logs go to build/rc/rc.log. It takes about 3 minutes. `make rc-chain` runs the chain at tt both ways, and its run with resistance takes about 28 minutes alone, close to signoff's 30 minute limit for one run, so it is best run on an idle machine.

## Tools

The project needs ngspice (45), KLayout (0.30) with the kit's PCell library, Magic and Netgen (which `signoff` runs for LVS and extraction), the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT`, Python 3 with numpy, pytest and the klayout module (from PyPI), matplotlib with its dependency Pillow (from PyPI) for `make plots` alone, and `signoff`, the sign-off command that runs the benches at every corner and judges each figure against the specification. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Every package named here was available.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: lna, rf_esd, bias, gm, quad, tia_amp, tia_net, with the parents tia, rx_core and rx and the lumped inductor |
| layout/ | lna.py, the script that draws the LNA core, and plot.py, which draws its picture |
| benches/ | ngspice decks: chain, lna_sp, lna_ac, lna_noise, lna_kick, lna_match, tia_loop, tia_start, with their shared front ends, oneoff.toml, the configuration of the crossing corners and the outside-CI benches, and long.toml with the decks of the long runs (twotone, sweep, lna_codes) |
| coquina/ | the measurements each bench's post runs, the trim search, the cascade model (model.py), the long runs' measurements and pictures, and the generators of the datasheet's tables |
| signoff/ | the two configurations (coquina_rx.toml for the receiver, lna.toml for the drawn core), the locked limits copied from the specification, and the pending list |
| tests/ | pytest tests of the measurements, the trim search, the model and the generators, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and plots |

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

Every circuit is a hand-written SPICE subcircuit in spice/ on the kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors. The three LNA inductors are lumped models with a Q of 10 (spice/inductor.spice), because the kit has none.

## Results

Figures from `signoff run signoff/coquina_rx.toml` on 2026-12-20, every block simulated as its schematic with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout. The balun rows are the worst of 20 mismatch samples at each corner.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| conversion gain, 10 MHz IF, default code | at least 25 dB | 30.9 dB | 26.0 dB (ss_hot) | schematic, chain transient |
| IF purity at the output | at least 20 dB | 41.7 dB | 40.5 dB (ff_cold) | schematic, chain transient |
| supply current | at most 20 mA at tt | 12.9 mA | | schematic, chain transient |
| S11, 4.9 to 5.1 GHz, every code | at most -8 dB | -23.8 dB | -17.5 dB (ss_hot) | schematic, lna_sp |
| flatness after trim | at most 1.5 dB | 0.34 dB | 0.56 dB (ss_cold) | schematic, trim |
| resonance left after trim | at most 1 step | 0.02 steps | 0.35 steps (ss_cold) | schematic, trim |
| balun gain imbalance, 20 samples | at most 1 dB | 0.38 dB | 0.48 dB (ss_hot) | schematic, lna_ac |
| balun phase imbalance, 20 samples | at most 10 deg | 0.93 deg | 4.3 deg (ss_cold) | schematic, lna_ac |
| TIA differential phase margin | at least 45 deg | 78.7 deg | 76.7 deg (ff_cold) | schematic, tia_loop |
| TIA common-mode phase margin | at least 45 deg | 64.2 deg | 61.1 deg (ff_cold) | schematic, tia_loop |
| LNA ring-down, 1 to 4 ns | at least 20 dB | 59.7 dB | 49.9 dB (ss_cold) | schematic, lna_kick |
| TIA start-up error | at most 20 mV | 1.5 mV | 1.5 mV (tt) | schematic, tia_start |
| quad terminal voltage | at most 1.32 V | 1.08 V | 1.17 V (ss_cold) | schematic, chain transient |
| LNA noise figure (stretch) | at most 3.5 dB at tt | 3.20 dB | | schematic, lna_noise |
| conversion gain (stretch) | at least 30 dB at tt | 30.9 dB | | schematic, chain transient |
| DSB noise figure | at most 9 dB | not measured | | model, not built |
| IIP3 | at least -18 dBm | not measured | | model, not built |
| model against transistors | at most 1 dB | not measured | | model, not built |

What is not built or not met stands in `signoff/pending`, each row with its reason.

## Use

    make sim     # chain transient at tt, prints its figures
    make test    # pytest, then signoff run on signoff/coquina_rx.toml, then signoff/pending

`make bench BENCH=lna_sp CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Tools

The project needs ngspice (45), the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT`, Python 3 with numpy and pytest (from PyPI), and `signoff`, the sign-off command that runs the benches at every corner and judges each figure against the specification. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Every package named here was available.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: lna, bias, gm, quad, tia_amp, tia_net, with the parents tia, rx_core and rx and the lumped inductor |
| benches/ | ngspice decks: chain, lna_sp, lna_ac, lna_noise, lna_kick, tia_loop, tia_start |
| coquina/ | the measurements each bench's post runs, and the trim search |
| signoff/ | the configuration, the locked limits copied from the specification, and the pending list |
| tests/ | pytest tests of the measurements and the trim search, with their inputs in tests/cases/ |
| doc/ | design review and design notes |

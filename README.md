# noaquad

noaquad is the IF-to-DC coherent detector of a dielectric-spectroscopy
receiver in IHP SG13G2. The 1 MHz differential IF is amplified by 0, 6, 12 or
18 dB, multiplied by the square-wave LO of the selected phase in a passive
transmission-gate mixer, and filtered by a 10 kHz first-order active-RC
lowpass. The DC output is K·A·cos(φ − θ) in I mode and K·A·sin(φ − θ) in Q
mode, with K = (2/π)·8 = 5.09 V/V at 18 dB. The mixer chops the IF
amplifier's offset up to 1 MHz, where the lowpass removes it, so the DC
offset comes only from the lowpass amplifier and from charge-injection
mismatch in the mixer.

Every block is transistor level on the kit's 1.2 V devices (sg13_lv_nmos,
sg13_lv_pmos, rppd, rhigh, cap_cmim).

```
 iref ---> [bias] ---> bias currents to ota_if and ota_lp; vcm
                                                                    
           ifamp                                     lpf
         +---------------------+   ifp   +-------+   mxp   +----------------------+
 inp --->| ifgain: Rin, ladder |-------->|       |-------->| R1, R2 || C (rhigh,  |---> outp
 inn --->| ota_if       g1 g0  |-------->| mixer |-------->| cap_cmim), ota_lp    |---> outn
         +---------------------+   ifn   +-------+   mxn   +----------------------+
                                             ^ lo, lob
 lo_i, lo_q, iq -------------------------> [lodrv]
```

## Results

Figures from the schematic (estimated wire loads, no layout yet), made by
`signoff run signoff/noaquad.toml` in CI, the run whose last lines are in the
CI log. Corners are typ (tt, 1.20 V, 27 °C), slow (ss, 1.08 V, −40 °C,
resistors and capacitors worst case) and fast (ff, 1.32 V, 85 °C, best case).

RESULTS_TABLE

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## Use

Two commands do all the set-up on a fresh machine with the kit, ngspice,
xschem and signoff installed:

| command | what it does |
|---|---|
| `make typ` | netlists the schematics and runs the whole chain at the typical corner, printing its figures |
| `make test` | runs the tests of the project's own measurement code |

Other targets:

| target | what it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/xschem |
| `make signoff` | `signoff run` on the configuration, every corner and the mismatch run |
| `make source-cm` | gain, linearity and detect at slow with the source common mode at 0.38 V, recorded in doc/runs/source-cm.log |
| `make offset-corners` | the offset mismatch run at slow and fast, recorded in doc/runs/offset-corners.log |
| `make gain-change` | gain-code change transients at slow and fast, recorded in doc/runs/gain-change.log |

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip
machine. It runs the benches in `benches/` at every corner, holds each figure
to the locked limits in `signoff/noaquad.limits.toml` and prints a verdict on
its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf cells: ota_if, ota_lp, ifgain, mixer, lodrv, bias |
| spice | hand-written parents: ifamp, lpf, noaquad |
| benches | ngspice testbenches, one per figure, with Tcl post scripts in benches/post |
| scripts | measure.tcl, the measurement code that the post scripts share |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of measure.tcl, their cases, and the planted faults |
| doc | design review, datasheet, design notes and recorded runs |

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

The figures come from the schematic (estimated wire loads, no layout yet), in
one `signoff run signoff/noaquad.toml` of this tree, whose verdict was
SIGNOFF OPEN with every built row met. CI reruns the same command on every
landing. Corners are typ (tt, 1.20 V, 27 °C), slow (ss, 1.08 V, −40 °C,
resistors and capacitors worst case) and fast (ff, 1.32 V, 85 °C, best case).

| figure | limit | typ | slow | fast | source |
|---|---|---|---|---|---|
| input-referred offset at 18 dB, mean ± 3σ of 30 samples (mV) | ±3 | −0.79 to +0.91 | | | schematic |
| gain step error, worst step (dB) | 0.5 | 0.083 | 0.057 | 0.128 | schematic |
| phase spread at 1 MHz over the four steps (deg) | 5 | 0.40 | 0.16 | 0.69 | schematic |
| nonlinearity, 2 to 40 mV at 18 dB (% FS) | 1 | 0.006 | 0.008 | 0.019 | schematic |
| settling error 150 us after a 20 to 40 mV step (%) | 1 | 0.34 | 0.47 | 0.37 | schematic |
| power at full scale (mW) | 1.6 | 0.74 | | | schematic |
| detect, worst residual of the joint I/Q cosine fit (% FS) | 1 | 0.013 | 0.009 | 0.040 | schematic |
| detect_typ, settled pins against the mixer average (% FS) | 1 | 0.23 | | | schematic |
| IF loop phase margin, worst code (deg) | ≥ 45 | 60.3 | 56.9 | 62.0 | schematic |
| IF common-mode loop phase margin (deg) | ≥ 45 | 90.5 | 93.5 | 87.0 | schematic |
| lowpass loop phase margin (deg) | ≥ 45 | 76.1 | 83.6 | 69.6 | schematic |
| lowpass common-mode loop phase margin (deg) | ≥ 45 | 107 | 104 | 112 | schematic |
| start-up, common modes settled after the ramp (us) | 20 | 0.39 | 0.82 | 0.34 | schematic |
| input-referred noise in the filter band, stretch (uVrms) | 15 | 12.1 | 9.9 | 14.4 | schematic, estimate |
| 1 and 2 MHz ripple at 40 mV, stretch (mV p-p) | 5 | 3.36 | 2.05 | **5.81** (missed) | schematic |

The offset row asks for the extracted core, and the ripple row too. Both are
judged on the schematic until the core is drawn. The noise figure is an
estimate from .noise with the LO static: the IF amplifier's baseband share is
taken out and its density at the LO's odd harmonics is folded back in, and the
source resistors' noise is counted.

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

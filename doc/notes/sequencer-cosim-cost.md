# sequencer co-simulation too slow for one run

The co-simulation drives the transistor chain (extracted ota_lp and mixer) from
the sequencer in d_cosim. Each sample comes 200 us after its step starts, so
the three samples of the offset read and the two DC steps take over 600 us of
chain time. The first measured rate, at the project's reltol of 1e-4 with the
sequencer attached, was 10 s of CPU per simulated us at typ, which would have
put one run of all three samples near 100 minutes.

Two causes were found. Any XSPICE device in a deck makes ngspice cut trtol
from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), an option that a
later `option trtol` does not undo; `set xtrtol=7` restores the value of every
other bench. The default largest step of `tran 10n` is 10 ns, while the LO's
edges already set the steps that matter.

The benches now run one sample each (cosim_offset, cosim_dc_i, cosim_dc_q),
started at the step of their sample by the sequencer's FIRST_STEP parameter,
with the tester clock on lo_i's edges, xtrtol 7, a 100 ns largest step and the
option set reltol=2e-3 abstol=1e-9 chgtol=1e-12 vntol=1e-5.

## Measured cost and reading

A 23 us piece of the DC step in I, started by the sequencer at 2.75 us, at
typ, one thread, on a machine loaded to about 4.5 of 8 cores. The reading is
outp − outn averaged from 21 to 23 us, while the output is still settling
from idle, where it is most sensitive to the tolerances. CPU is ngspice's
total analysis time, operating point included.

| options | trtol | largest step | time points | CPU (s) | reading (mV) |
|---|---|---|---|---|---|
| reltol=1e-4 abstol=1e-12 chgtol=1e-14 | 1 | 10 ns | 10809 | 231 | 0.8010 |
| reltol=1e-4 abstol=1e-12 chgtol=1e-14 | 7 | 10 ns | 6743 | 155 | 0.7997 |
| reltol=1e-3 abstol=1e-10 chgtol=1e-13 | 7 | 10 ns | 3402 | 74 | 0.7798 |
| reltol=1e-3 abstol=1e-10 chgtol=1e-13 | 7 | 100 ns | 1658 | 49 | 0.7775 |
| reltol=2e-3 abstol=1e-9 chgtol=1e-12 vntol=1e-5 | 7 | 100 ns | 1377 | 26 | 0.7777 |

The last set reads 0.022 mV from the project's own set, against windows of
±15.3 mV and ±40 mV, at a sixth of its cost. The same piece run for 43 us at
reltol=1e-3 took 90 s, so the operating point costs little and the
marginal rate was 2.0 s/us at that set.

A second transient in the same deck does not drive the sequencer: after
`reset`, ivlng prints "This VVP simulation has already run and can not be
reused" and d_cosim sees no ports. Every comparison above is therefore a
deck of its own.

## Full runs

Each bench as committed, `signoff sim signoff/noaquad.toml BENCH --corner
CORNER -j 1`, 203 us of chain time, about 11 700 time points. Schematic of
every cell but ota_lp and the mixer, which are extracted, with no mismatch.
CPU and wall are those of the whole command. Two runs went at a time, and
both slow runs of the DC steps shared the machine with a full fault run,
which is why their wall time is long.

| bench | corner | CPU (s) | wall (s) | reading (mV) | window (mV) |
|---|---|---|---|---|---|
| cosim_offset | typ | 245 | 249 | 0.0003 | ±15.28 |
| cosim_offset | slow | 232 | 234 | 0.0005 | ±15.28 |
| cosim_offset | fast | 249 | 283 | 0.0002 | ±15.28 |
| cosim_dc_i | typ | 249 | 253 | 0.0148 | ±40 |
| cosim_dc_i | slow | 251 | 405 | 0.0250 | ±40 |
| cosim_dc_i | fast | 221 | 223 | 0.0089 | ±40 |
| cosim_dc_q | typ | 293 | 296 | 0.0146 | ±40 |
| cosim_dc_q | slow | 305 | 492 | 0.0241 | ±40 |
| cosim_dc_q | fast | 402 | 434 | −0.0493 | ±40 |

The nine runs take about 41 minutes of CPU. The DC-step readings agree with
test_dcstep, which reads the same states from static pins at the project's
own tolerances (0.005, 0.020 and −0.012 mV in I, 0.019, 0.023 and 0.014 mV in
Q at typ, slow and fast, doc/testmode.md), to within 0.06 mV.

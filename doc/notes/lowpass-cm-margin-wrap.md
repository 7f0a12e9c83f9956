# Lowpass common-mode margin read a full turn high

In CI of 445b405 the lowpass common-mode margin read 435.2° at slow, against
77.3° in CI of aa80ea2. The row passed, but the figure is no margin.

The stability bench takes ota_lp's common-mode loop gain from the closed-loop
response h of the output common mode to vcm, as t = h/(1 − h). At slow h
peaks at 1.096 near 45 kHz and passes within 0.0017 of 1, with its real
part just above 1 (h = 1.00054 + 0.00162j at 47 kHz). There t peaks at 521
and its phase rises through +180° instead of falling, as it did on aa80ea2,
where h passed 0.0042 from 1 on the other side (0.99652 − 0.00237j at 34
kHz). measure::phase_margin unwrapped the phase from DC, so the crossover
near 1.5 MHz carried a full turn. The closed loop itself peaks by 0.8 dB,
and every transient bench at slow settles.

Fix: measure::phase_margin takes the margin within ±180°, the angle between
t and −1 at the crossover, which reads 75.2° for this run. tests/measure_test.tcl
has a loop gain whose phase rises through +180° (65.7° against 425.7°
unwrapped).

The h of aa80ea2 at slow comes from the stability bench rerun at slow on a
worktree of eeebfea, which has the circuit and benches of aa80ea2.

# interface_dc stopped on its first run

The first run of benches/interface_dc.sp at typ stopped with "indexing a scalar (ripple)", and printed the same compression figures for both directions of the DC sweep.

An `.ac lin 1` analysis gives vectors of one point, which ngspice treats as scalars, so `ripple[0]` is refused. The deck now reads those vectors without an index. The sweep's direction was chosen by `if $side eq pos`, and ngspice's `if` compares vectors, not words, so it found no vector named pos and took the same branch twice. The two sweeps are now written out one after the other.

The second run at typ (`signoff sim benches/records.toml interface_dc --corner typ --samples 0`) printed every figure, with the two directions of the sweep mirror images of each other.

The first whole `make interface` stopped at once with "build/interface holds files that signoff did not write": the folder still held the two sub-folders of an earlier form of the target, which ran the temperature bench apart. Removing the folder was enough; the target writes nothing but signoff's own output there.

In the next whole run interface_reference stopped at every corner with "labels: illegal index". Its temperature loop indexed a list with a counter made after an .ac analysis, and a vector made while an .ac plot is current is complex. The counter is now made at the top of the control block, before any analysis, and the bench printed every figure at typ on the next run.

# ota_lp layout fault that changed nothing

The first planted layout fault exchanged the heights of the ap and an drain straps in the second input-pair row. The fault check built it and reported that no lvs item went from pass to fail. The row takes each via height from the same net-to-height table that places the straps, so the vias moved with their straps and the wiring was unchanged.

The fault now gives M2 the drain of M1 in the pin table (tests/faults/pair_drain_swapped.patch), so every M2 finger drains into ap. `signoff run signoff/ota_lp.toml` reports it caught by lvs, with ap and an unmatched.

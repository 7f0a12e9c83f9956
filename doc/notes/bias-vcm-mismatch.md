# bias: a larger vcm pair does not reduce the vcm spread

Ten fixed-seed mismatch samples at typ (seeds 1 to 10, mos_tt_mismatch, a cell-level deck, not kept) gave vcm from 0.344 to 0.354 V, a standard deviation of about 2.5 mV. Drawing MV1 and MV2 at four times the area (8/2 and 40/2 um, RV retuned) left the six samples checked almost unchanged, so the spread comes from the mirrors that set the current in RV and MV1 rather than from the pair itself. The larger pair also widened the corner spread to 5 mV and was not kept.

With 3 sigma of about 7.5 mV and 2.3 mV of corner spread, vcm stays inside 0.35 +- 0.02 V. Longer PMOS mirror devices (MP1 to MP3) would be the next step if the margin is needed.

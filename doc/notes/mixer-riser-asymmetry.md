# mixer inputs loaded unequally by the row risers

The first floorplan stacked the metal3 tracks of the PMOS row in the reverse order of the NMOS row (ifn, mxn, mxp, ifp from the top), so that each input would lie next to lo in one row and next to lob in the other. The metal2 risers that join the two rows then had different lengths on the two sides: 4.3 um for ifp against 9.7 um for ifn, and 6.1 um for mxp against 7.9 um for mxn. The extracted coupling of each input to its output differed by 10% (ifp to mxp 4.13 fF, ifn to mxn 4.53 fF) and ifp to lob against ifn to lob by 13%.

Both rows now stack the tracks in the same order (ifp, mxp, mxn, ifn from the top), so every riser is 7.0 um long, and the PMOS row takes lob on its upper gate pads and lo on its lower ones. Each input still lies next to lo in one row and next to lob in the other. In `signoff extract signoff/mixer.toml mixer` (extracted layout) the mirror pairs now agree to within 0.1 fF: ifp to mxp and ifn to mxn are both 4.33 fF, each input has 3.65 fF to the supplies and each output 3.50 fF.

lo and lob are not a mirror pair in this floorplan, because the lob riser crosses the NMOS row: lob carries 14.8 fF of wiring and lo 11.1 fF in the same extraction. Each of them drives both sides of the quad alike, so the difference reaches lodrv's load and not the differential output.

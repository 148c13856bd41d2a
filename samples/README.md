# Liberty samples

`typ_nom_25/sg13g2_inv_1.lib` was written by `python -m egcarry char --cells sg13g2_inv_1,sg13g2_nand2_2
--corners typ_nom_25,slow_nom_125,fast_nom_-40 -j 8` in a clean clone of commit b441e48 (extracted
view, inputs driven by the shape of `signoff/waveform_typ_nom_25.toml`, pin capacitance by delay
matching). signoff's `rebuilt` check holds it against the library that each run builds, so a change
of method that moves a figure by more than 1 % or 0.5 ps needs a new copy.

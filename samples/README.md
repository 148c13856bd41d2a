# Liberty samples

`typ_nom_25/sg13g2_inv_1.lib` was written by `python -m egcarry char --cells sg13g2_inv_1
--corners typ_nom_25 -j 2` in a clean clone of commit 7b81f1c (extracted view, inputs driven by
the shape of `signoff/waveform_typ_nom_25.toml`, pin capacitance by delay matching, internal
energy from the same transients). signoff's `rebuilt` check holds it against the library that
each run builds, so a change of method that moves a figure by more than 1 % or 0.5 ps needs a new
copy.

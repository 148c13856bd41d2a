# Liberty samples

`typ_nom_25/sg13g2_inv_1.lib` was written by `python -m egcarry liberty --cells sg13g2_inv_1
--corners typ_nom_25` at the commit that added it, from the char record that
`python -m egcarry char` made in a clean clone of commit c09aadc (extracted view, inputs driven by
the shape of `signoff/waveform_typ_nom_25.toml`, pin capacitance by crossing matching, internal
energy from the same transients). signoff's `rebuilt` check holds it against the library that
each run builds, so a change of method that moves a figure by more than 1 % or 0.5 ps needs a new
copy.

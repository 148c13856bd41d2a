# Liberty samples

`typ_nom_25/sg13g2_inv_1.lib` was written by `python -m egcarry char --cells sg13g2_inv_1,sg13g2_nand2_2
--corners typ_nom_25,slow_nom_125,fast_nom_-40 -j 2` in the CI run of commit 62158a0 (extracted
view). signoff's `rebuilt` check holds it against the library that each run builds, so a change
of method that moves a figure by more than 1 % or 0.5 ps needs a new copy.

# Made up for tests/test_adders_wires.py: a core site 4 um high, a pad site of another height and
# four cells of unequal widths. No figure is the kit's.
VERSION 5.7 ;

SITE PadSite
  CLASS PAD ;
  SIZE 1.0 BY 9.0 ;
END PadSite

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.5 BY 4.0 ;
END CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.5 BY 4.0 ;
  SITE CoreSite ;
END sg13g2_inv_1

MACRO sg13g2_nand2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.5 BY 4.0 ;
  SITE CoreSite ;
END sg13g2_nand2_2

MACRO sg13g2_a21oi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.0 BY 4.0 ;
  SITE CoreSite ;
END sg13g2_a21oi_1

MACRO sg13g2_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.5 BY 4.0 ;
  SITE CoreSite ;
END sg13g2_xor2_1

END LIBRARY

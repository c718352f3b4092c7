# Written by magtrack.views.site_lef from rules/sky130.toml [template.12t]; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE mt12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 4.08 ;
END mt12t

END LIBRARY

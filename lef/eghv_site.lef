VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE eghvSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 10.08 ;
END eghvSite

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE zarth_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.3 ;
END zarth_core

END LIBRARY

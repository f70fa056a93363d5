# DoubleSite: written by molt/views/lef.py from the frame of the rule table
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

END LIBRARY

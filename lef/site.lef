# Written by python3 -m fulcrum.site; do not edit.
VERSION 5.7 ;

SITE unit12t
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END unit12t

END LIBRARY

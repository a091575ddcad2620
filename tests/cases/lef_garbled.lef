VERSION 5.7 ;
MACRO garbled_size
  CLASS CORE ;
  SIZE 3.22 2.72 ;
END garbled_size
MACRO no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
END no_size
MACRO two_sizes
  SIZE 1 BY 2 ;
  SIZE 1 BY 3 ;
END two_sizes
MACRO fine
  SIZE 0.46 BY 2.72 ;
END fine
END LIBRARY

VERSION 5.7 ;
MACRO case_ok
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_ok
MACRO case_ok_long
  SIZE 2.760 BY 2.720;
END case_ok_long
MACRO case_nosize
  CLASS CORE ;
END case_nosize
MACRO case_after
  SIZE 0.460 BY 2.720 ;
END case_after
MACRO case_garbled
  SIZE 1.380 2.720 ;
END case_garbled
MACRO case_unclosed
  CLASS CORE ;
END LIBRARY

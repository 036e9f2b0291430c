# Made-up test LEF for obringdelay.liberty, not from any shipped kit.
VERSION 5.6 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CASE_GOOD
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.324 BY 0.27 ;
  SITE casesite ;
END CASE_GOOD

MACRO CASE_GARBLED
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.3z4 BY 0.27 ;
  SITE casesite ;
END CASE_GARBLED

MACRO CASE_NO_SIZE
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE casesite ;
END CASE_NO_SIZE

END LIBRARY

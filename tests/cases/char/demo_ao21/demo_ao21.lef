# Test input for lexadd-char: the size of a made-up cell
VERSION 5.7 ;
MACRO demo_ao21
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END demo_ao21
END LIBRARY

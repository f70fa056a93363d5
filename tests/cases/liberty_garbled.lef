MACRO MOLT_LSHV_X1
  CLASS CORE ;
  SIZE 9.6 BY seven ;
END MOLT_LSHV_X1

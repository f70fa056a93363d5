MACRO MOLT_LSHV_X1
  CLASS CORE ;
END MOLT_LSHV_X1

VERSION 5.7 ;
MACRO tilco_inv_2
  CLASS CORE ;
  SIZE 1.920 BY ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.2 ;

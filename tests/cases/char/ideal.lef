# ideal.lef    sizes of the ideal test cells
VERSION 5.7 ;
MACRO rcbuf
  SIZE 0.48 BY 3.78 ;
END rcbuf
MACRO capbuf
  SIZE 0.48 BY 3.78 ;
END capbuf
MACRO swbuf
  SIZE 0.48 BY 3.78 ;
END swbuf
MACRO leakbuf
  SIZE 0.48 BY 3.78 ;
END leakbuf
MACRO leakinv
  SIZE 0.48 BY 3.78 ;
END leakinv
MACRO delay51
  SIZE 0.48 BY 3.78 ;
END delay51
MACRO delay49
  SIZE 0.48 BY 3.78 ;
END delay49
MACRO slew21
  SIZE 0.48 BY 3.78 ;
END slew21
MACRO slew19
  SIZE 0.48 BY 3.78 ;
END slew19
MACRO slew81
  SIZE 0.48 BY 3.78 ;
END slew81
MACRO slew79
  SIZE 0.48 BY 3.78 ;
END slew79
MACRO idealff
  SIZE 0.48 BY 3.78 ;
END idealff
MACRO push108
  SIZE 0.48 BY 3.78 ;
END push108
MACRO push112
  SIZE 0.48 BY 3.78 ;
END push112
MACRO dcaphigh
  SIZE 0.48 BY 3.78 ;
END dcaphigh
MACRO dcaplow
  SIZE 0.48 BY 3.78 ;
END dcaplow
MACRO stuckff
  SIZE 0.48 BY 3.78 ;
END stuckff
MACRO badmodel
  SIZE 0.48 BY 3.78 ;
END badmodel
END LIBRARY

VERSION 5.8 ;
MACRO crest_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE crest_site ;
END crest_inv_1
END LIBRARY

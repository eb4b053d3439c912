# vialatch_site: the ViaLatch placement site, 0.48 um by 7 Metal1 pitches
VERSION 5.8 ;

SITE vialatch_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 2.94 ;
END vialatch_site

END LIBRARY

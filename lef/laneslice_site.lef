# laneslice_site: written by make lef (laneslice.site) from the slice template
VERSION 5.7 ;
SITE laneslice_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END laneslice_site
END LIBRARY

# INV_8: outline for the Liberty writer's tests
MACRO INV_8
  CLASS CORE ;
  SIZE 3.840 BY 5.040 ;
END INV_8

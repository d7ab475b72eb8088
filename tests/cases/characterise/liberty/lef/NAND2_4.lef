# NAND2_4: outline for the Liberty writer's tests
MACRO NAND2_4
  CLASS CORE ;
  SIZE 2.880 BY 5.040 ;
END NAND2_4

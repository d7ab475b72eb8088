# TAP: outline for the Liberty writer's tests
MACRO TAP
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
END TAP

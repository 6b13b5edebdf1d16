** a cell that no layout holds, for the failure tests of the merged extraction
.subckt tiny IN OUT VSS
XR1 IN MID VSS rppd w=0.5u l=1u m=1 b=0
XR2 MID OUT VSS rppd w=0.5u l=1u m=1 b=0
.ends

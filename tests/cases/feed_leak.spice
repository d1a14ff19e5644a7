* resistive stand-ins for the extracted feeds: the IOVDD stub leaks into POC, the POC stub into VSS
.subckt iovdd_feed IOVDD VDD VSS
r1 IOVDD POC 3.3g
.ends
.subckt poc_feed IOVDD VDD VSS POC
r1 POC VSS 3.3g
.ends

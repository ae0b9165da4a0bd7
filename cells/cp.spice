* cp: placeholder port list, replaced by the block design
.subckt cp UP UPB DN DNB VCP IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP2 ICP1 ICP0 HOLD VHOLD VDD VSS
.ends cp

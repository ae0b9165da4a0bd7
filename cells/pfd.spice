* pfd: placeholder port list, replaced by the block design
.subckt pfd REFO FBO WIN UP UPB DN DNB EARLY WIDE VDD VSS
.ends pfd

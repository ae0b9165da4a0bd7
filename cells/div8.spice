* div8: placeholder port list, replaced by the block design
.subckt div8 PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 REFO INJ ALIGN SEL SELB WIN CKD SLIP VDD VSS
.ends div8

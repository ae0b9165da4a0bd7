* dline: placeholder port list, replaced by the block design
.subckt dline REF VC BAND3 BAND2 BAND1 BAND0 SEL SELB VBR OUTP OUTN PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 REFO FBO VDD VSS
.ends dline

* outbuf: placeholder port list, replaced by the block design
.subckt outbuf INP INN OUT VDD VSS
.ends outbuf

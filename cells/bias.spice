* bias: placeholder port list, replaced by the block design
.subckt bias EN HLEV1 HLEV0 IREF VBR VBBUF VHOLD VDD VSS
.ends bias

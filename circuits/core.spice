.subckt core P PB PM QR LOOP_EN VBN VREF VINT VDD VSS
xppf P PB X Y VSS ppf
xdet X Y QR PM LOOP_EN VBN UP DN VDD VSS det
xcp UP DN LOOP_EN VBN VREF VINT VDD VSS cp

* ESTIMATED WIRE LOADS
xwx X VSS cparasitic c=6f
xwy Y VSS cparasitic c=6f
xwup UP VSS cparasitic c=3f
xwdn DN VSS cparasitic c=3f
xwvint VINT VSS cparasitic c=5f
.ends core

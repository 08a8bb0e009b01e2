* Estimated wire loads, kept out of the leaves so that a drawn leaf loses them.
.subckt crucal_wires TOPP TOPN LTP LTN BP9 BP8 BP7 BP6 BP5 BN9 BN8 BN7 BN6 BN5 VSSA

* TOP PLATES
* met4 over the array and the run to the comparator
CTP TOPP VSSA 15f
CTN TOPN VSSA 15f

* LSB TOP NODES
* C_PB: the met4 strap over the LSB units and the reset switch, at most 15 fF
CLP LTP VSSA 8f
CLN LTN VSSA 8f

* MSB BOTTOM PLATES
* met3 to the switches and input gates, about 0.3 fF a unit and 2 fF of route
CBP9 BP9 VSSA 7f
CBP8 BP8 VSSA 4.5f
CBP7 BP7 VSSA 3.2f
CBP6 BP6 VSSA 2.6f
CBP5 BP5 VSSA 2.3f
CBN9 BN9 VSSA 7f
CBN8 BN8 VSSA 4.5f
CBN7 BN7 VSSA 3.2f
CBN6 BN6 VSSA 2.6f
CBN5 BN5 VSSA 2.3f
.ends crucal_wires

* Estimated wire loads, kept out of the leaves so that a drawn leaf loses them.
* crucal_carray is drawn: its rails, straps, buses and bottom-plate tracks come with its
* extraction, and only the runs from its edge to the other blocks are left here.
.subckt crucal_wires TOPP TOPN LTP LTN BP9 BP8 BP7 BP6 BP5 BN9 BN8 BN7 BN6 BN5 VSSA

* TOP PLATES
* met5 from the TOPP/TOPN buses to the comparator and the pump, about 30 um
CTP TOPP VSSA 3f
CTN TOPN VSSA 3f

* LSB TOP NODES
* met4 from the LTP/LTN straps to the reset switches in crucal_dacsw, about 20 um
CLP LTP VSSA 1.5f
CLN LTN VSSA 1.5f

* MSB BOTTOM PLATES
* met2 from the trunks to the switches and input gates, about 2 fF each
CBP9 BP9 VSSA 2f
CBP8 BP8 VSSA 2f
CBP7 BP7 VSSA 2f
CBP6 BP6 VSSA 2f
CBP5 BP5 VSSA 2f
CBN9 BN9 VSSA 2f
CBN8 BN8 VSSA 2f
CBN7 BN7 VSSA 2f
CBN6 BN6 VSSA 2f
CBN5 BN5 VSSA 2f
.ends crucal_wires

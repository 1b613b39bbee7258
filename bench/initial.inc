* Starting point of the staircase decks
* The switched-capacitor CMFB hold nodes and the nodes that float while the switches are open
* start on their targets, so each hold capacitor starts with its settled charge. The second-stage
* hold node depends on the corner, which we tell apart by its supply.
.param cmc2_ic={vdd < 1.75 ? 0.785 : (vdd > 1.85 ? 0.725 : 0.759)}
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc2)={cmc2_ic} v(xdut.o1p)=0.74 v(xdut.o1n)=0.74 v(xdut.cmc1)=0.763
+ v(xdut.ap)=0.9 v(xdut.an)=0.9 v(xdut.sp)=0.9 v(xdut.sn)=0.9 v(xdut.fp)={0.9+vstart/2} v(xdut.fn)={0.9-vstart/2}

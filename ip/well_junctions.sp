* Jeweltx attenuator well junctions
* Magic extracts no capacitance from an n-well to the substrate. Each switch
* well of range_attenuator sits on its outer node, and each diode is the
* rectangle of the same area and perimeter as the well drawn in
* build/layout/range_attenuator.gds. The top level and the attenuator benches
* add this beside the attenuator, because its own netlist holds only what its
* layout draws.
.subckt well_junctions OUTP OUTN DRAINP DRAINN VSS
Xwell_outp OUTP VSS ddnwpsub w=11.82u l=181.1u
Xwell_outn OUTN VSS ddnwpsub w=11.82u l=181.1u
Xwell_drainp DRAINP VSS ddnwpsub w=8.06u l=22.49u
Xwell_drainn DRAINN VSS ddnwpsub w=8.06u l=22.49u
.ends well_junctions

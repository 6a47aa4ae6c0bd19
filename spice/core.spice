* core: stage 1, buffer, stage 2 and trim DAC, drawn as one cell
.include ../build/netlist/stage1.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/stage2.spice
.include ../build/netlist/trimdac.spice

.subckt core VIN VSS PB REF FB V1 GATE VOUT CAL CALB D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0
xstage1 VIN VSS PB REF FB V1 M X Y VOUT stage1
xbuffer VIN VSS PB NB V1 M X Y VOUT buffer
xstage2 VIN VSS V1 M GATE CAL stage2
xtrimdac VIN VSS PB CAL CALB D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 X Y trimdac
.ends core

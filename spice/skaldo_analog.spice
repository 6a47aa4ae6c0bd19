* skaldo analog part: every analog block, level shifters and switches

* Open view: the loop can be broken at FB (divider output VFBD, switch input
* VFBS) and at GATE (stage 2 output GATED, pass side GATES with Cm2), each
* with the real load on both sides.
.subckt skaldo_analog_open VIN VSS VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSELL CMP VINOK VFBD VFBS GATED GATES

* bias gate: PB from the IBIAS input, off in power-down
xbiasgate VIN VSS IBIAS PB PD PDB V1 biasgate

* core (stage 1, buffer, stage 2, trim DAC), pass device and divider
xcore VIN VSS PB VREF FB V1 GATED VOUT CAL CALB D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 core
xpass VIN GATES VOUT pass
xdivider VOUT VFBD VSS VSEL VSELB divider

* calibration path
xcalswitch VIN VSS CAL CALB CALL VREF VFBS FB GATES VOUT calswitch
xsense VIN VDDL VSS PB V1 CALB AZ AZB CMP sense
xvinok VIN VDDL VSS PB VREF PD VINOK vinok

* level shifters, VDDL to VIN
xshift4 VDDL VIN VSS T4 D4 DB4 levelshift
xshift3 VDDL VIN VSS T3 D3 DB3 levelshift
xshift2 VDDL VIN VSS T2 D2 DB2 levelshift
xshift1 VDDL VIN VSS T1 D1 DB1 levelshift
xshift0 VDDL VIN VSS T0 D0 DB0 levelshift
xshiftcal VDDL VIN VSS CALL CAL CALB levelshift
xshiftaz VDDL VIN VSS AZL AZ AZB levelshift
xshiftpd VDDL VIN VSS PDL PD PDB levelshift
xshiftvsel VDDL VIN VSS VSELL VSEL VSELB levelshift

* estimated wire loads on the nets that leave the drawn core
cwire_gate GATES VSS 200f
cwire_vout VOUT VSS 500f
.ends skaldo_analog_open

.subckt skaldo_analog VIN VSS VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSELL CMP VINOK
xopen VIN VSS VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSELL CMP VINOK VFB VFB GATE GATE skaldo_analog_open
.ends skaldo_analog

* skaldo: analog part and the calibration FSM
.subckt skaldo VIN VSS VOUT VREF IBIAS VDDL CLK EN DONE
xanalog VIN VSS VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CAL AZ CMP VINOK skaldo_analog
xcal VDDL VSS CLK EN VINOK CMP T4 T3 T2 T1 T0 CAL AZ DONE skaldo_cal_dig
.ends skaldo

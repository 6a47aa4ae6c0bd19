* skaldo: analog part and the calibration FSM
.subckt skaldo VIN VSS VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE
xanalog VIN VSS VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CAL AZ PD VSEL CMP VINOK skaldo_analog
xcal VDDL VSS CLK EN VINOK CMP SLEEP T4 T3 T2 T1 T0 CAL AZ DONE PD skaldo_cal_dig
.ends skaldo

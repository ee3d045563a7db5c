*-----------------------------------------------------------------------------
* sensor_core.spice  PTAT and CTAT sensor pair
*-----------------------------------------------------------------------------
.subckt sensor_core vdd vss en vptat vctat

Xptat vdd vss en vptat ptat_cell
Xctat vdd vss en vctat ctat_cell

.ends sensor_core

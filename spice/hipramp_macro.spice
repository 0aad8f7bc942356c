* hipramp hard macro

.subckt hipramp_macro vdda vssa vddd vssd vin vref clk rst_n pd
+ trim5 trim4 trim3 trim2 trim1 trim0 code7 code6 code5 code4 code3 code2 code1 code0 valid

* analog top
xanalog vdda vssa pd_analog ramp_rst phi_top phi_in phi_ramp clr clk vin vref
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp hipramp

* analog power-down from the pin, the rail term and the controller
xpd_gate vdda vssa pd pd_rail pd_a pd_analog pd_gate

* controller supply: header, clamp and decoupling
xrail vddd vssa pd vddd_sw rail_switch

* rail-good term: pd, or the switched rail not yet up
xgood vddd vssa pd vddd_sw pd_rail rail_good

* controller on the switched rail
* The rail term enters as the controller's pd, so its preset holds every
* register in the sleep state until the switched rail is good.
xctrl clk rst_n pd_rail cmp pd_a ramp_rst phi_top phi_in phi_ramp clr valid_c
+ c7 c6 c5 c4 c3 c2 c1 c0 vddd_sw vssa hipramp_ctrl_gates

* output holds on the unswitched vddd
xhold vddd vssa rst_n pd_rail valid_c c7 c6 c5 c4 c3 c2 c1 c0
+ valid code7 code6 code5 code4 code3 code2 code1 code0 output_hold

* ground strap
* vssd joins vssa at one strap beside the analog ground, because the kit's
* cells and the analog tie one substrate. This resistor is the strap's
* estimate, like the top's wire capacitances.
rstrap vssd vssa 0.1

.ends hipramp_macro

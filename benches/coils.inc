* COILS
* The TopMetal2 routes from the tank pins to the devices, about 0.1 Ohm a side, estimated from the
* drawn widths and lengths (layout/qvco_core.py prints the estimate); the extraction is C only.
xcoil_i coil_ip coil_in vddo coil
xcoil_q coil_qp coil_qn vddo coil
r_route_ip coil_ip tank_ip 0.1
r_route_in coil_in tank_in 0.1
r_route_qp coil_qp tank_qp 0.1
r_route_qn coil_qn tank_qn 0.1

* Fennel-lock quadrature LO generator, top level
.include tank_inductor.spice

.subckt fennel_lock vdd vss ref ibias en inj_en trim5 trim4 trim3 trim2 trim1 trim0 lo_ip lo_in lo_qp lo_qn

* BIAS AND INJECTION
xbias vdd vss ibias ntail ninj nbuf ndelay bias
xslimmer vdd vss ref inj_en ndelay pulse pulse_slimmer

* TANK
xcore vdd vss tank_p tank_n pulse en ntail ninj ilo_core
xbank vdd vss tank_p tank_n trim5 trim4 trim3 trim2 trim1 trim0 trim_bank
xinductor tank_p tank_n vdd tank_inductor

* LO PATH
xbuffer vdd vss tank_p tank_n buffer_p buffer_n vcm en nbuf tank_buffer
xpolyphase vss buffer_p buffer_n vcm i_p i_n q_p q_n polyphase
xlo_i vdd vss i_p i_n lo_ip lo_in en nbuf lo_buffer
xlo_q vdd vss q_p q_n lo_qp lo_qn en nbuf lo_buffer

* ESTIMATED WIRE LOADS
* The drawn core's and bank's own wiring comes with their extraction. What is left are the routes
* between the cells, none of them drawn: the tank from the core to the bank, the inductor and the
* buffer, the pulse from the slimmer, and the whole LO path.
c_wire_tank_p tank_p vss 10f
c_wire_tank_n tank_n vss 10f
c_wire_pulse pulse vss 10f
c_wire_buffer_p buffer_p vss 10f
c_wire_buffer_n buffer_n vss 10f
c_wire_i_p i_p vss 8f
c_wire_i_n i_n vss 8f
c_wire_q_p q_p vss 8f
c_wire_q_n q_n vss 8f
c_wire_lo_ip lo_ip vss 10f
c_wire_lo_in lo_in vss 10f
c_wire_lo_qp lo_qp vss 10f
c_wire_lo_qn lo_qn vss 10f
.ends fennel_lock

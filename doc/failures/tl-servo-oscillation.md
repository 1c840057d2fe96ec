# nbm_tl: reference servo oscillated

The first reference servo was a five-transistor OTA with an NMOS input pair that held ref_drain at a reference level and drove loop_gate, compensated by 0.3 pF from ref_drain to loop_gate. In a transient of the loop at slow, 16 nA, the loop currents oscillated with a period of a few microseconds, and a loop break at the OTA input read a phase margin of -12 degrees. Both ref_drain (the IREF pin with 1 pF) and loop_gate (the gates of MB and MX, well above 1 pF) were high-impedance nodes, so the Miller capacitor could not split the poles without an RHP zero near crossover.

The OTA was replaced by a PMOS source follower (MF) from ref_drain to loop_gate, biased by a copy of IREF. The loop then has one high-impedance node, and tl_loop reads 79 to 80 degrees for this servo at every corner.

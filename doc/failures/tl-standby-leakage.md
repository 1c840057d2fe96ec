# nbm_tl: standby current and pull-down leakage

With loop_gate pulled to VSS while EN was low, the start-up clamp MK (gate on ref_drain, source on loop_gate) conducted against the pull-down, because MB pulled ref_drain to VDD. The standby bench drew 21.6 uA at fast. loop_gate is now pulled to VDD, the follower's drain is cut by MSF, and the same bench reads 14 nA.

A later pull-down on the MX drain (W 0.15u, L 1u) leaked 3.5 nA at fast 70 C with enable high. MX carried that on top of IX, and tl_dc at fast, 16 nA read a loop error of -14%. The pull-down and the IX pin switch were removed, so the IX pin is the MX drain, and the pin sink itself holds that node low while EN is low. The same run now reads +0.5%.

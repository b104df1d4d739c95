Second review of the plan: cases that held
==========================================

Cases of the second review, read against the plan and the specification. Each that held is
entered here in short. Neither part is built yet, so neither case was simulated; each rule is
written into the pending row of the part it binds (signoff/pending), and is dropped with it only
when the part is built and meets the rule.

Case 1: no bench starts the constant-gm bias cell from zero
-----------------------------------------------------------

Held. A constant-gm loop has a second stable state at zero current. Every planned bench solves a
DC operating point first, and ngspice may find the conducting state whether or not a supply ramp
reaches it; the ``iip3`` transient starts from that point. The idd row has only a maximum, so a
cell that never starts passes it. No planned fault removes the start-up device.

Rule for ``cgm_bias`` (rows ``unbuilt:ihp:cgm_bias`` and ``unbuilt:sky130:cgm_bias``): a start-up
bench ramps VDD from 0 V with every node at 0 V (``uic``), slowly and fast, at all 21 corners, and
requires the supply current to settle at its operating-point value; ``make test`` runs it; a
planted fault that removes the start-up device must fail it.

Case 2: the output polarity is not defined
------------------------------------------

Held. INP drives the gate of branch A and the sources of branch B, so OUT_A falls and OUT_B rises
when INP rises. The plan does not say which branch output is OUTP. Every row measures magnitudes
only, LVS compares layout and schematic that share one choice, and the Verilog-A model is held to
magnitudes, so an inverted LNA or model passes everything. A receiver that decodes pulse polarity
would get inverted data.

Rule for ``sfbcg_lna`` and its Verilog-A view (rows ``unbuilt:*:sfbcg_lna`` and
``unbuilt:*:view_veriloga``): OUTP is OUT_B and OUTN is OUT_A, so the LNA is non-inverting; a test
holds the real part of v(outp,outn)/v(inp,inn) at 400 MHz positive on the extracted LNA of each
kit and on the Verilog-A model.

* Summing node load
* A stand-in for the commutator switches and the quad's cascode drains seen from each
* summing node, for the benches that drive the I/V converter alone.
XCSUMP INP 0 cap_cmim w=14.07u l=14.07u $ 0.3 pF of switch and drain capacitance
XCSUMN INN 0 cap_cmim w=14.07u l=14.07u $ matches XCSUMP
RSUMP INP 0 10Meg $ output resistance of a cascoded drain
RSUMN INN 0 10Meg $ matches RSUMP

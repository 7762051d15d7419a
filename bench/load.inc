* Output load
* The next stage's input, 2 pF per pin.
XCLOADP OUTP 0 cap_cmim w=36.5u l=36.5u
XCLOADN OUTN 0 cap_cmim w=36.5u l=36.5u

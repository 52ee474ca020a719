* Papavol bench harness: source resistance and load

* driving stage's output resistance, 100 Ohm per side
.subckt papavol_source SP SN INP INN
rsp SP INP 100
rsn SN INN 100
.ends papavol_source

* the specification's load: 10 kOhm || 20 pF between the outputs
.subckt papavol_spec_load OUTP OUTN
rl OUTP OUTN 10k
cl OUTP OUTN 20p
.ends papavol_spec_load

* the macro's load: the specification's, and 20 pF from each output to VSS
.subckt papavol_load OUTP OUTN VSS
xspec OUTP OUTN papavol_spec_load
clp OUTP VSS 20p
cln OUTN VSS 20p
.ends papavol_load

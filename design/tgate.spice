* transmission gate
.subckt tgate a b g gb vdd vss w=2u l=0.13u

* SWITCH PAIR
* Both devices are single fingers. Keep w at 4u or less, because the kit model loses
* drive per um in a PMOS finger wider than about 12 um.
xn a g b vss sg13_lv_nmos w={w} l={l} ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u} ; w per switch from tgate_ron, minimum l for Ron
xp a gb b vdd sg13_lv_pmos w={3*w} l={l} ad={3*w*0.34u} as={3*w*0.34u} pd={6*w+0.68u} ps={6*w+0.68u} ; three times the NMOS, which flattens Ron above mid-rail at ss_cold

* ROUTE ESTIMATE
* The a and b straps run across both devices, about 2 um plus the total drawn width.
ca a vss {0.1f*(2+4*w*1e6)}
cb b vss {0.1f*(2+4*w*1e6)}
cg g vss {0.1f*(3+w*1e6)}
cgb gb vss {0.1f*(3+3*w*1e6)}
.ends

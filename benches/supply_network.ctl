* Sets the supply network for $network and names it in $supply_name:
* 1, a 1 nH, 0.3 ohm bond wire to a 150 fF pad (bond); 2, the same with 20 pF
* of 10 pH and 0.2 ohm at the pin (bond_decap); 3, 20 pH and 0.1 ohm from
* the source (wiring).
alter lsupply = 1n
alter rsupply = 0.3
alter cpad = 150f
alter rdecap = 1e12
set supply_name = bond
if $network = 2
  alter rdecap = 0.2
  set supply_name = bond_decap
end
if $network = 3
  alter lsupply = 20p
  alter rsupply = 0.1
  alter cpad = 1e-21
  set supply_name = wiring
end

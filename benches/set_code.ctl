* Sets the code pins to the three digits of $code and checks the six gate
* levels after an operating point. The deck sets supply, bank_in and bank_out.
let digits = $code
let bit2 = floor(digits/100)
let bit1 = floor(digits/10) - 10*bit2
let bit0 = digits - 10*floor(digits/10)
set bit2 = "$&bit2"
set bit1 = "$&bit1"
set bit0 = "$&bit0"
let level2 = $bit2*$supply
let level1 = $bit1*$supply
let level0 = $bit0*$supply
alter vc2 dc = $&level2
alter vc1 dc = $&level1
alter vc0 dc = $&level0

op
let gates = vector(6)
let gates[0] = v({$bank_in}.g2_13)
let gates[1] = v({$bank_in}.g1_13)
let gates[2] = v({$bank_in}.g0_13)
let gates[3] = v({$bank_out}.g2_13)
let gates[4] = v({$bank_out}.g1_13)
let gates[5] = v({$bank_out}.g0_13)
let wanted = vector(6)
let wanted[0] = (1 - $bit2)*$supply
let wanted[1] = (1 - $bit1)*$supply
let wanted[2] = (1 - $bit0)*$supply
let wanted[3] = wanted[0]
let wanted[4] = wanted[1]
let wanted[5] = wanted[2]
let off_rail = vecmax(abs(gates - wanted))
echo gate_$code levels $&gates
if off_rail > 0.1*$supply
  echo "Error: code $code has a gate $&off_rail V from its rail"
end

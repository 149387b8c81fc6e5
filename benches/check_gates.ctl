* Compares the six gate levels in gates with the code's rails.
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

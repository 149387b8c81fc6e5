* Sets the code pins to the three digits of $code and runs an operating point.
* The deck then reads its six gate nodes into gates and includes check_gates.ctl.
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

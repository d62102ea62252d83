* Set the trim bits to the code $code (0..15, T0 the LSB): a high bit at VDD, a low one at VSS.
let bcode = $code
let bv0 = @VDD@*(bcode - 2*floor(bcode/2))
let bv1 = @VDD@*(floor(bcode/2) - 2*floor(bcode/4))
let bv2 = @VDD@*(floor(bcode/4) - 2*floor(bcode/8))
let bv3 = @VDD@*(floor(bcode/8) - 2*floor(bcode/16))
alter vt0 dc = $&bv0
alter vt1 dc = $&bv1
alter vt2 dc = $&bv2
alter vt3 dc = $&bv3

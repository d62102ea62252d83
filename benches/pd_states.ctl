* Operating point of the two static switch states (sourced after pd_drive.ctl).
* State A (t=0, V1 and V2 low): ML2 and MQ5 conduct, the whole tail flows in the OUTP load.
* State B (V2 flipped): ML1 and MQ4 conduct, the tail flows in the OUTN load.
* i_tail = current the cell draws from VDD, i_bias = current into IBIAS (from the bias supply VIB);
* r_a, r_b = each load's drop over the tail current.
op
let i_tail = -i(vdd)
let i_bias = -i(vib)
let r_a = (v(vdd)-v(outp))/i_tail
echo "RESULT $tag state=A i_tail=$&i_tail i_bias=$&i_bias r_a=$&r_a v_outp=$&v(outp) v_outn=$&v(outn)"
alter @v2p[pulse] = [ $v2hi $v2lo 0 $tedge $tedge $pw $per ]
alter @v2n[pulse] = [ $v2lo $v2hi 0 $tedge $tedge $pw $per ]
op
let i_tail = -i(vdd)
let r_b = (v(vdd)-v(outn))/i_tail
echo "RESULT $tag state=B i_tail=$&i_tail r_b=$&r_b v_outp=$&v(outp) v_outn=$&v(outn)"

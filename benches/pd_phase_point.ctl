* One phase point: V2 delayed by $ph degrees against V1, average of V(OUTP)-V(OUTN) over the
* second period (the internal nodes settle within nanoseconds). Prints RESULT with $tag.
let td = $ph/360*$per
alter @v2p[pulse] = [ $v2lo $v2hi $&td $tedge $tedge $pw $per ]
alter @v2n[pulse] = [ $v2hi $v2lo $&td $tedge $tedge $pw $per ]
tran 5n $tstop 0 20n
let vd = v(outp)-v(outn)
meas tran vav avg vd from=$per to=$tstop
echo "RESULT $tag phase=$ph vav=$&vav"

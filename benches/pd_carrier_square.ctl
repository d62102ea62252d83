* Square carrier with the levels of pd_levels.ctl. Then the same sample's quasi-static DC
* transfer in both carrier states (V1 held low, then high; V2P's DC level swept, V2N at its own):
* flow/measure.py takes half their difference, the part the carrier multiplies, and predicts this
* sample's lines by hand analysis.
@CTL:pd_levels.ctl@
alter @v1p[pulse] = [ $v1lo $v1hi 0 $tedge $tedge $pw $per ]
alter @v1n[pulse] = [ $v1hi $v1lo 0 $tedge $tedge $pw $per ]
let vos_known = @VOS@
echo "RESULT $tag vos=$&vos_known"
foreach v1s -1 1
  if $v1s > 0
    alter @v1p[pulse] = [ $v1hi $v1lo 0 $tedge $tedge $pw $per ]
    alter @v1n[pulse] = [ $v1lo $v1hi 0 $tedge $tedge $pw $per ]
  end
  dc v2p 0.8 1.2 2m
  let vod = v(outp)-v(outn)
  let k = 0
  while k < length(vod)
    let xk = v(v2p)[k] - v(v2n)[k]
    let yk = vod[k]
    echo "RESULT $tag v1=$v1s vd=$&xk vod=$&yk"
    let k = k + 1
  end
end
* back to the carrier as drawn
alter @v1p[pulse] = [ $v1lo $v1hi 0 $tedge $tedge $pw $per ]
alter @v1n[pulse] = [ $v1hi $v1lo 0 $tedge $tedge $pw $per ]

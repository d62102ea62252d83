* The same sample's quasi-static DC transfer in both states of the square carrier (V1 held low,
* then high; V2P's DC level swept, V2N at its own): flow/measure.py takes half their difference,
* the part the carrier multiplies, and predicts this sample's lines by hand analysis.
let vos_known = @VOS@
echo "RESULT $tag vos=$&vos_known"
foreach v1s -1 1
  if $v1s > 0
    alter @v1p[pulse] = [ 2.0 1.6 0 10n 10n 4.99u 10u ]
    alter @v1n[pulse] = [ 1.6 2.0 0 10n 10n 4.99u 10u ]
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
alter @v1p[pulse] = [ 1.6 2.0 0 10n 10n 4.99u 10u ]
alter @v1n[pulse] = [ 2.0 1.6 0 10n 10n 4.99u 10u ]

* Quasi-static DC transfers of this sample for the hand analysis (flow/measure.py):
*  - V2D swept with the carrier V1D held at -a1 and at +a1 (port=v2, c=-1/+1);
*  - V1D swept with V2D held at -a2 and at +a2, a2 = v2hi-v2lo (port=v1, c=-1/+1).
* Half the difference of the two held states is the part the other port multiplies. The sources'
* DC values are what op and dc see; the transient waveforms stay as drawn.
let a2_v = $v2hi - $v2lo
set a2 = "$&a2_v"
foreach c -1 1
  let hold = $c*$a1
  alter @v1d[dc] = $&hold
  alter @v2d[dc] = 0
  dc v2d -0.2 0.2 2m
  let vod = v(outp)-v(outn)
  let x = v(v2d)
  let k = 0
  while k < length(vod)
    let xk = x[k]
    let yk = vod[k]
    echo "RESULT $tag port=v2 c=$c x=$&xk vod=$&yk"
    let k = k + 1
  end
end
foreach c -1 1
  let hold = $c*$a2
  alter @v2d[dc] = $&hold
  alter @v1d[dc] = 0
  dc v1d -0.6 0.6 5m
  let vod = v(outp)-v(outn)
  let x = v(v1d)
  let k = 0
  while k < length(vod)
    let xk = x[k]
    let yk = vod[k]
    echo "RESULT $tag port=v1 c=$c x=$&xk vod=$&yk"
    let k = k + 1
  end
end
alter @v1d[dc] = 0
alter @v2d[dc] = 0

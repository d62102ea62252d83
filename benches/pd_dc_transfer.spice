* gilbert_pd DC transfer of the lower pair (V2) with the quad held in state V1 high: the
* quasi-static curve Vod(V2d) from which flow/measure.py predicts the modulator's sideband and
* carrier-feedthrough lines by hand analysis (an independent check of the coherent DFT bench).
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include pd_common.inc
V1P v1p 0 2.0
V1N v1n 0 1.6
VD vd 0 0
E2P v2p 0 vol='1.0+0.5*V(vd)'
E2N v2n 0 vol='1.0-0.5*V(vd)'
.control
set num_threads=1
dc vd -0.2 0.2 2m
let vod = v(outp)-v(outn)
let k = 0
while k < length(vod)
  let xk = v(vd)[k]
  let yk = vod[k]
  echo "RESULT vd=$&xk vod=$&yk"
  let k = k + 1
end
quit
.endc
.end

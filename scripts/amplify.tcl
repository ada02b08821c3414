# Control lines shared by the benches on the amplify-phase DC-equivalent network

namespace eval amplify {}

# CMFB LEVEL SHIFT
# The sink in the DC-equivalent network is trimmed until the sense resistors drop exactly
# vocm - vbcm, the charge that the refresh capacitors hold in the real circuit. Values that
# cross a reset are kept in set variables, because reset drops the old plot's vectors.
proc amplify::level_shift {} {
    return {op
set wshift = 1
repeat 4
  let drop = (v(outp)+v(outn))/2 - v(cmfb)
  let wnew = $wshift*(v(vocm)-v(vbcm))/drop
  if wnew < 0.42
    let wnew = 0.42
  end
  set wshift = "$&wnew"
  alterparam shift = $wshift
  reset
  op
end}
}

* The sine carrier has no static state to hold, so no DC transfer is taken with it; its lines
* are compared with the square carrier's in the report.
let vos_known = @VOS@
echo "RESULT $tag vos=$&vos_known"

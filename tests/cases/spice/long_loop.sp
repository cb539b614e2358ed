long loop
* ----------------------------------------------------------------------
* long_loop.sp              control loop that outlasts any short timeout
* ----------------------------------------------------------------------

V1      a  0  dc 1
R1      a  0  1k

.options klu
.control
op
let count = 0
while count < 1e9
  let count = count + 1
end
print count
.endc
.end

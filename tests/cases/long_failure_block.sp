* prints a failure line with {{count}} lines under it, then a blank line and one more
v1 a 0 1
r1 a 0 1k
.control
echo Error: long block
let index = 1
repeat {{count}}
  echo under $&index
  let index = index + 1
end
echo
echo after the block
quit
.endc
.end

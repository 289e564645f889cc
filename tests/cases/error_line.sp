* asks for a source that does not exist
v1 a 0 1
r1 a 0 1k
.control
alter vmissing dc = 2
op
wrdata out.txt v(a)
quit
.endc
.end

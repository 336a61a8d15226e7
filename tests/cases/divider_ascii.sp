resistive divider written as an ascii raw file
* ----------------------------------------------------------------------------
* divider_ascii.sp  ascii raw file of a 6 dB divider
* ----------------------------------------------------------------------------

V1 s1 0 dc 0 ac 1
R1 s1 p1 50
R2 p1 0 50

.control
set num_threads=1
set filetype=ascii
ac lin 3 1G 3G
write divider.raw v(p1)
.endc
.end

* Band of the run, read from the drive probes

set numdgt=12
let frf = v(drive_frf)
let flo = v(drive_flo)
print frf flo
set frf = "$&frf"
set flo = "$&flo"
echo "band: RF $frf Hz, LO $flo Hz"

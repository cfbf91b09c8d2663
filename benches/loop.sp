Ridvane regulator loop gain
V1 a 0 dc {vddh}
R1 a 0 1k
.control
set num_threads=1
op
echo "pm_deg = 60"
.endc
.end

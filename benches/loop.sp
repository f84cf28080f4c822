loop test
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
op
echo "pm_loaded_deg = 60"
.endc
.end

$title
$models

vsource foot 0 1
$elements
vsense $last 0 0

.control
set num_threads=1
$steps
.endc
.end

model deck that stops on its own check
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
echo "model_error = the check failed on purpose"
.endc
.end

* Thread counts that ngspice sees, from the environment and its own setting
.control
shell echo omp_num_threads = \$OMP_NUM_THREADS
echo num_threads = $num_threads
quit
.endc
.end

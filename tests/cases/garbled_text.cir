* Value line whose value is a word
.control
echo "gain = high"
quit
.endc
.end

current source into a lone capacitor, no dc solution
i1 0 1 1
c1 1 0 1n
r2 2 0 1k
.control
set num_threads=1
tran 1n 10n
.endc
.end

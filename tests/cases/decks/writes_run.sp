known-answer deck that writes a waveform and a state file, as the near-lock decks do
r1 a 0 1k
v1 a 0 pwl(0 0 1u 1)
.control
tran 0.1u 1u
wrdata release_run.txt v(a)
echo "period 1e-6" > release_run.info
let x = 2
print x
.endc
.end

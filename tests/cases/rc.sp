* Obtra test case: an RC low-pass; points set R and measure the 50 % delay (0.693 RC).
v1 a 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 a b 1k
c1 b 0 {cap}
.control
{points}
echo "OBTRA_END"
quit
.endc
.end

* Tone injection at force and sense of the loop bench
* The including deck defines follower_loop and the parameters slow, vin_low and vin_over.

* Tones are 2.5 MHz multiples, so the 400 ns window holds whole periods of each, and sit
* four times higher in fast mode. The ring's supply ripple lies at 11 and 22 times its
* frequency, far above them.
.param fbase={2.5meg*(4 - 3*slow)}
.param vtone=3m itone=3u

* voltage injection, bottom and full scale + 5 %
xvb vdda 0 fvb svb follower_loop level={vin_low}
xvt vdda 0 fvt svt follower_loop level={vin_over}
vvb1 svb vb1 sin(0 {vtone} {1*fbase})
vvb2 vb1 vb2 sin(0 {vtone} {2*fbase})
vvb3 vb2 vb3 sin(0 {vtone} {3*fbase})
vvb4 vb3 vb4 sin(0 {vtone} {4*fbase})
vvb5 vb4 vb5 sin(0 {vtone} {6*fbase})
vvb6 vb5 vb6 sin(0 {vtone} {8*fbase})
vvb7 vb6 fvb sin(0 {vtone} {12*fbase})
vvt1 svt vt1 sin(0 {vtone} {1*fbase})
vvt2 vt1 vt2 sin(0 {vtone} {2*fbase})
vvt3 vt2 vt3 sin(0 {vtone} {3*fbase})
vvt4 vt3 vt4 sin(0 {vtone} {4*fbase})
vvt5 vt4 vt5 sin(0 {vtone} {6*fbase})
vvt6 vt5 vt6 sin(0 {vtone} {8*fbase})
vvt7 vt6 fvt sin(0 {vtone} {12*fbase})

* current injection, same two inputs
xib vdda 0 fib sib follower_loop level={vin_low}
xit vdda 0 fit sit follower_loop level={vin_over}
vfib fib jib 0
vsib jib sib 0
vfit fit jit 0
vsit jit sit 0
iib1 0 jib sin(0 {itone} {1*fbase})
iib2 0 jib sin(0 {itone} {2*fbase})
iib3 0 jib sin(0 {itone} {3*fbase})
iib4 0 jib sin(0 {itone} {4*fbase})
iib5 0 jib sin(0 {itone} {6*fbase})
iib6 0 jib sin(0 {itone} {8*fbase})
iib7 0 jib sin(0 {itone} {12*fbase})
iit1 0 jit sin(0 {itone} {1*fbase})
iit2 0 jit sin(0 {itone} {2*fbase})
iit3 0 jit sin(0 {itone} {3*fbase})
iit4 0 jit sin(0 {itone} {4*fbase})
iit5 0 jit sin(0 {itone} {6*fbase})
iit6 0 jit sin(0 {itone} {8*fbase})
iit7 0 jit sin(0 {itone} {12*fbase})

* clocks of either mode through 100 ohm, sampling phase first: p1 and p2 end 6 ns before the half
* period and the period, p1e and p2e 3 ns earlier, with 1 ns edges; the deck sets period
vp1 sp1 0 pulse({vdd} 0 {period/2-6e-9} 1n 1n {period/2+5e-9} {period})
vp1b sp1b 0 pulse(0 {vdd} {period/2-6e-9} 1n 1n {period/2+5e-9} {period})
vp1e sp1e 0 pulse({vdd} 0 {period/2-9e-9} 1n 1n {period/2+8e-9} {period})
vp1eb sp1eb 0 pulse(0 {vdd} {period/2-9e-9} 1n 1n {period/2+8e-9} {period})
vp2 sp2 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-7e-9} {period})
vp2b sp2b 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-7e-9} {period})
vp2e sp2e 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-10e-9} {period})
vp2eb sp2eb 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-10e-9} {period})
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp1eb sp1eb p1eb 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100
rp2eb sp2eb p2eb 100

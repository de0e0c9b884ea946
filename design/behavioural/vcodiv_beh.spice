* vcodiv_beh: behavioural oscillator and divide-by-N of ebepll, for bring-up and for the settling run
* of the loop bench's two-run form. NOT part of the IP: it stands in for the stack, the coil and the
* whole divider chain. It is fitted to the same run's block benches: the oscillator's tuning around
* the lock point as f(v) = f0 + kv (v - v0) + kv2 (v - v0)^2 (from the stack's tuning sweep), and
* the division ratio N.
* The divided phase is a quadrature oscillator at f(v)/N (x = cos, y = sin, amplitude held at 1):
*   dx/dt = -w y + a (1 - x^2 - y^2) x,   dy/dt = w x + a (1 - x^2 - y^2) y,   w = 2 pi f(v) / N
* and fb rises each time y crosses zero upward (one divided cycle).
* Ports: vctrl fb vdd vss
.subckt vcodiv_beh vctrl fb vdd vss f0=5e9 v0=0.85 kv=200e6 kv2=0 n=32 vmin=0.35 vmax=1.35
* the control voltage as the tuning table sees it: clamped to the sweep's window
Bvc vcl vss V = min(max(v(vctrl), {vmin}), {vmax})
* angular frequency of the divided phase, rad/s, scaled by 1e-9 to keep node values near one
Bw w vss V = 2*pi*({f0} + {kv}*(v(vcl)-{v0}) + {kv2}*(v(vcl)-{v0})^2)/{n}*1e-9
* the two integrators: 1 pF each, currents in mA (1e-12 F * 1e9 rad/s scale)
Cx x vss 1p
Cy y vss 1p
Bx vss x I = 1e-3*(-v(w)*v(y) + 0.05*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By vss y I = 1e-3*( v(w)*v(x) + 0.05*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
* divided clock: a steep tanh of y, then 1 kOhm into the load (a real edge of ~100 ps)
Bfb fbi vss V = v(vdd)*(0.5 + 0.5*tanh(40*v(y)))
Rfb fbi fb 1k
.ends vcodiv_beh

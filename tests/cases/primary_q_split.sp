* Differential Q of one primary split at its centre tap, each half carrying wLh/Q
.param f=2.4e9 l1=1.3n q=10 k3=0.99
.param lh={l1/(2+2*k3)}
lp1 p ct1 {lh}
rp1 ct1 ct {6.2832*f*lh/q}
lp2 ct n2 {lh}
rp2 n2 n {6.2832*f*lh/q}
k3 lp1 lp2 {k3}
rct ct 0 1e9
iin 0 p ac 1
vn n 0 0
.control
ac lin 1 2.4e9 2.4e9
let z = v(p) - v(n)
let primary_q = imag(z) / real(z)
let l_diff_nh = imag(z) / (6.2832 * 2.4e9) * 1e9
print primary_q l_diff_nh
.endc
.end

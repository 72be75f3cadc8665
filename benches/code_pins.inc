* code pins of dac10_core at the logic level, from the parameters code and aux
.param t1={code >= 128} t2={code >= 256} t3={code >= 384} t4={code >= 512}
.param t5={code >= 640} t6={code >= 768} t7={code >= 896}
.param b0={floor(code/1) - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.param b6={floor(code/64) - 2*floor(code/128)}
.param a0={floor(aux/1) - 2*floor(aux/2)} a1={floor(aux/2) - 2*floor(aux/4)}
.param a2={floor(aux/4) - 2*floor(aux/8)} a3={floor(aux/8) - 2*floor(aux/16)}
.param a4={floor(aux/16) - 2*floor(aux/32)} a5={floor(aux/32) - 2*floor(aux/64)}
vt1 t1 0 {vccd*t1}
vt2 t2 0 {vccd*t2}
vt3 t3 0 {vccd*t3}
vt4 t4 0 {vccd*t4}
vt5 t5 0 {vccd*t5}
vt6 t6 0 {vccd*t6}
vt7 t7 0 {vccd*t7}
vb0 b0 0 {vccd*b0}
vb1 b1 0 {vccd*b1}
vb2 b2 0 {vccd*b2}
vb3 b3 0 {vccd*b3}
vb4 b4 0 {vccd*b4}
vb5 b5 0 {vccd*b5}
vb6 b6 0 {vccd*b6}
va0 a0 0 {vccd*a0}
va1 a1 0 {vccd*a1}
va2 a2 0 {vccd*a2}
va3 a3 0 {vccd*a3}
va4 a4 0 {vccd*a4}
va5 a5 0 {vccd*a5}

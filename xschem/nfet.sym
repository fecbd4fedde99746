v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="X@name @pinlist sg13_lv_nmos w=@w l=@l ng=@ng m=1 as='(@w /@ng )*((1-@ng +2*floor(@ng /2))*(0.68u+(@ng -2)/2*0.38u)+(@ng -2*floor(@ng /2))*(0.34u+(@ng -1)/2*0.38u))' ad='(@w /@ng )*((1-@ng +2*floor(@ng /2))*@ng /2*0.38u+(@ng -2*floor(@ng /2))*(0.34u+(@ng -1)/2*0.38u))' ps='(1-@ng +2*floor(@ng /2))*2*((@w /@ng )*(2+(@ng -2)/2)+0.68u+(@ng -2)/2*0.38u)+(@ng -2*floor(@ng /2))*2*((@w /@ng )*((@ng -1)/2+1)+0.34u+(@ng -1)/2*0.38u)' pd='(1-@ng +2*floor(@ng /2))*((@w /@ng )+0.38u)*@ng +(@ng -2*floor(@ng /2))*2*((@w /@ng )*((@ng -1)/2+1)+0.34u+(@ng -1)/2*0.38u)'"
template="name=M1 w=1u l=0.13u ng=1"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 2.5 -15 2.5 15 {}
L 4 -20 0 2.5 0 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {@w/@l} 25 5 0 0 0.15 0.15 {}
T {n} -15 -20 0 0 0.2 0.2 {}

.subckt rx_pad p n vss
Cpad_p p vss 200f $ pad and ESD, fixed by the channel definition
Cpad_n n vss 200f
.ends rx_pad

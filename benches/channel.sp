Wolim channel bench: insertion loss and pulse response between 50 ohm ports
.include benches/channel.spice

xchannel inp inn outp outn channel

* far end: +-1 V EMF behind 50 ohm a leg puts a 1 V differential incident wave on the line,
* one 500 ps pulse with 80 ps linear 0-100 % edges starting at 100 ps
vsp sp 0 dc 0 ac 1 pulse(0 1 100p 80p 80p 420p)
vsn sn 0 dc 0 ac 1 180 pulse(0 -1 100p 80p 80p 420p)
rsp sp inp 50
rsn sn inn 50

* receiver ports, pads excluded
rlp outp 0 50
rln outn 0 50

.options noinit

.control
ac lin 1 1e9 1e9
let loss = -db(v(outp) - v(outn))
echo loss_db = $&loss

tran 1p 20n 0 2p
let rx = v(outp) - v(outn)
wrdata channel_pulse.txt rx
.endc

.end

Analog pad alone: small-signal capacitance over the input's swing
.options num_threads=1
.include bench/pad.spice

Vpad pad 0 dc 0.6 ac 1
xpad pad vddio 0 cfd_pad

.control
* IN swings from the 0.6 V baseline to 0.1 V at the bottom of a 500 mV pulse
set levels = ( 0.6 0.5 0.4 0.3 0.2 0.1 )
set names = ( 600 500 400 300 200 100 )
foreach name $names
  let pad_c{$name}mv_pf = 0
end
set k = 1
foreach level $levels
  alter vpad dc = $level
  ac lin 1 10Meg 10Meg
  let c = -imag(i(vpad)) / (2 * pi * real(frequency)) * 1e12
  let pad_c{$names[$k]}mv_pf = c
  print pad_c{$names[$k]}mv_pf
  let next = $k + 1
  set k = "$&next"
end
let pad_move_pct = (pad_c100mv_pf / pad_c600mv_pf - 1) * 100
print pad_move_pct
.endc
.end

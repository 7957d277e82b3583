# piaz_latch schematic

import sys

# Keep __pycache__ out of the source tree
sys.dont_write_bytecode = True

from schematic import Schematic, command_line

OUT, P = command_line(dict(Win=3.0, Lin=0.8, Wt=1.0, Wx=0.6, Wxp=0.6, Lxp=0.35, Wr=0.42))

c = Schematic(__file__)
for name, direction in [('INP', 'in'), ('INN', 'in'), ('STROBE', 'in'), ('DISC', 'out'), ('DEC', 'out'),
                        ('VDD', 'inout'), ('VSS', 'inout')]:
    c.port(name, direction)
c.text('Clocked regenerative latch with output SR latch')

# Draw the regenerative stage
c.nmos('MTAIL', 'TAILN', 'STROBE', 'VSS', P['Wt'], 0.15, 'clocked tail, short L for a fast start')
c.nmos('MINP', 'DRP', 'INP', 'TAILN', P['Win'], P['Lin'],
       'input pair, 2.4 um2 for offset sigma under 6 mV, low Vt for drive at VCM', model='nfet_01v8_lvt')
c.nmos('MINN', 'DRN', 'INN', 'TAILN', P['Win'], P['Lin'], 'matched to MINP', model='nfet_01v8_lvt')
c.nmos('MXNP', 'XN', 'XP', 'DRP', P['Wx'], 0.15, 'cross-coupled NMOS, sets regeneration gm')
c.nmos('MXNN', 'XP', 'XN', 'DRN', P['Wx'], 0.15, 'matched to MXNP')
c.pmos('MXPP', 'XN', 'XP', 'VDD', P['Wxp'], P['Lxp'], 'cross-coupled PMOS, low Vt so it joins the regeneration early',
       model='pfet_01v8_lvt')
c.pmos('MXPN', 'XP', 'XN', 'VDD', P['Wxp'], P['Lxp'], 'matched to MXPP', model='pfet_01v8_lvt')
c.pmos('MRXN', 'XN', 'STROBE', 'VDD', P['Wr'], 0.15, 'reset, minimum for low strobe load')
c.pmos('MRXP', 'XP', 'STROBE', 'VDD', P['Wr'], 0.15, 'reset, minimum for low strobe load')

# Draw the output SR latch, which holds the decision while STROBE is low
c.inverter('MIS', 'XN', 'SETP', note='minimum inverter, equal load on both outputs')
c.inverter('MIR', 'XP', 'SETN', note='minimum inverter, equal load on both outputs')
c.nor('MQ', ['SETN', 'DISCB'], 'DISC', note='SR latch NOR, minimum')
c.nor('MQB', ['SETP', 'DISC'], 'DISCB', note='SR latch NOR, minimum')

# Draw the decision flag
# DEC = STROBE and not(XN and XP), so it falls with the strobe and does not wait for the slow reset
c.inverter('MSBI', 'STROBE', 'STROBE_B', note='minimum, adds little strobe load')
c.pmos('MDECP0', 'DEC_PA', 'XN', 'VDD', 0.84, 0.15, 'decision flag pull-up, series pair sized up')
c.pmos('MDECP1', 'DEC_PA', 'XP', 'VDD', 0.84, 0.15, 'decision flag pull-up, series pair sized up')
c.pmos('MDECP2', 'DEC', 'STROBE_B', 'DEC_PA', 0.84, 0.15, 'decision flag pull-up, series pair sized up')
c.nmos('MDECN0', 'DEC', 'XN', 'DEC_NA', 0.42, 0.15, 'decision flag pull-down, minimum')
c.nmos('MDECN1', 'DEC_NA', 'XP', 'VSS', 0.42, 0.15, 'decision flag pull-down, minimum')
c.nmos('MDECN2', 'DEC', 'STROBE_B', 'VSS', 0.42, 0.15, 'clears the flag as soon as the strobe falls')

# Add the wire estimates
for net in ('TAILN', 'DRP', 'DRN', 'XN', 'XP', 'SETP', 'SETN', 'DISCB', 'STROBE_B', 'DEC_PA', 'DEC_NA'):
    c.cap('CW_' + net, net, 'VSS', '1f', 'wire estimate')
for net in ('DISC', 'DEC'):
    c.cap('CW_' + net, net, 'VSS', '2f', 'wire estimate')
c.write(OUT, 'piaz_latch')

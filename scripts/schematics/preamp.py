# piaz_preamp schematic

import sys

# Keep __pycache__ out of the source tree
sys.dont_write_bytecode = True

from schematic import Schematic, command_line

OUT, P = command_line(dict(Win=1, Lin=0.5, Wd=0.56, Ld=1, Wx=0.46, Lx=1, Wt=2, Lt=2, Wsw=0.42, Lsw=2))

c = Schematic(__file__)
for name, direction in [('CSA_OUT', 'in'), ('VTH', 'in'), ('VCM', 'in'), ('IPRE', 'in'), ('AZ_IN', 'in'),
                        ('AZ_LAT', 'in'), ('TH_EN', 'in'), ('OUTP', 'out'), ('OUTN', 'out'),
                        ('VDD', 'inout'), ('VSS', 'inout')]:
    c.port(name, direction)
c.text('Auto-zeroed preamplifier')

# Draw the coupling and threshold capacitors, one 2x2 um unit each
for i in range(4):
    c.mim('CAC%d' % i, 'A', 'CSA_OUT', 'CAC unit %d of 4, bottom plate on the driven CSA output' % (i + 1))
for i in range(4):
    c.mim('CACD%d' % i, 'B', 'VSS', 'dummy CAC unit %d of 4 matches input B to A' % (i + 1))
c.mim('CTH', 'B', 'TH_BOT', 'Cth, bottom plate stepped VSS to VTH')
c.mim('CTHD', 'A', 'VSS', 'dummy Cth matches input A to B')

# Draw the threshold step
c.pmos('MTHIP', 'TH_ENB', 'TH_EN', 'VDD', 0.42, 0.15, 'minimum inverter, drives two switch gates')
c.nmos('MTHIN', 'TH_ENB', 'TH_EN', 'VSS', 0.42, 0.15, 'minimum inverter')
c.nmos('MTHLO', 'TH_BOT', 'TH_ENB', 'VSS', 0.42, 0.15, 'bottom plate to VSS, driven node so minimum size')
c.nmos('MTHHI', 'TH_BOT', 'TH_EN', 'VTH', 0.42, 0.15, 'bottom plate to VTH, NMOS passes the low VTH level')

# Draw the input reset switches
c.nmos('MRA', 'A', 'AZ_IN', 'VCM', P['Wsw'], P['Lsw'], 'long L: low subthreshold leakage at 60 C on a held node')
c.nmos('MRB', 'B', 'AZ_IN', 'VCM', P['Wsw'], P['Lsw'], 'matches MRA so the reset injection is common mode')

# Draw the differential pair with diode and cross-coupled loads
c.nmos('MINA', 'ON', 'A', 'TAIL', P['Win'], P['Lin'], 'input pair: low Vt leaves the tail headroom at ss',
       model='nfet_01v8_lvt')
c.nmos('MINB', 'OP', 'B', 'TAIL', P['Win'], P['Lin'], 'matched to MINA', model='nfet_01v8_lvt')
c.pmos('MLDN', 'ON', 'ON', 'VDD', P['Wd'], P['Ld'], 'diode load, long L sets the output level and low gm',
       model='pfet_01v8_lvt')
c.pmos('MLDP', 'OP', 'OP', 'VDD', P['Wd'], P['Ld'], 'diode load', model='pfet_01v8_lvt')
c.pmos('MLXN', 'ON', 'OP', 'VDD', P['Wx'], P['Lx'], 'cross-coupled, cancels part of the diode gm for gain',
       model='pfet_01v8_lvt')
c.pmos('MLXP', 'OP', 'ON', 'VDD', P['Wx'], P['Lx'], 'cross-coupled, width under the diode so no hysteresis',
       model='pfet_01v8_lvt')

# Draw the tail mirror
c.nmos('MBIAS', 'IPRE', 'IPRE', 'VSS', P['Wt'], P['Lt'], 'diode for IPRE, long L for matching')
c.nmos('MTAIL', 'TAIL', 'IPRE', 'VSS', P['Wt'], P['Lt'], 'tail 1.5 uA, 1:1 with MBIAS')

# Draw the output offset storage
for side, out in (('P', 'OP'), ('N', 'ON')):
    for i in range(5):
        c.mim('CAZ%s%d' % (side, i), 'OUT' + side, out, 'Caz unit %d of 5, bottom plate on the driven output' % (i + 1))
c.nmos('MZP', 'OUTP', 'AZ_LAT', 'VCM', P['Wsw'], P['Lsw'], 'long L: holds the stored offset for one orbit')
c.nmos('MZN', 'OUTN', 'AZ_LAT', 'VCM', P['Wsw'], P['Lsw'], 'matches MZP')

# Add the wire and bottom-plate estimates
for net in ('A', 'B', 'TAIL', 'ON', 'OP', 'OUTP', 'OUTN', 'TH_ENB', 'IPRE'):
    c.cap('CW_' + net, net, 'VSS', '2f', 'wire estimate')
c.cap('CW_TH_BOT', 'TH_BOT', 'VSS', '2.9f', 'wire 2 fF plus bottom plate 10 %')
c.cap('CBP_CSA', 'CSA_OUT', 'VSS', '3.7f', 'CAC bottom plate 10 %')
c.cap('CBP_ON', 'ON', 'VSS', '4.6f', 'Caz bottom plate 10 %')
c.cap('CBP_OP', 'OP', 'VSS', '4.6f', 'Caz bottom plate 10 %')
c.write(OUT, 'piaz_preamp')

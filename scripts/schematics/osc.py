# piaz_osc schematic

import sys

# Keep __pycache__ out of the source tree
sys.dont_write_bytecode = True

from schematic import Schematic, command_line

OUT, P = command_line(dict(Wc=4, Lc=3, Wb=0.5, Lb=2, Ws=4.2, Ldl=2.5, Nload=1.0, Wson=1.5, Wsop=1.0, Wsop2=2.0))

c = Schematic(__file__)
for name, direction in [('CLK40', 'in'), ('STROBE_EN', 'in'), ('BUSY_CLR', 'in'), ('RANGE', 'in'), ('DISC', 'in'),
                        ('DEC', 'in'), ('IOSC', 'in'), ('STROBE', 'out'), ('BUSY', 'out'),
                        ('VDD', 'inout'), ('VSS', 'inout')]:
    c.port(name, direction)
c.text('Strobe select, start one-shot, busy flag and current-starved loop')

# Decode the range and gate the slow strobe
c.inverter('MIRG', 'RANGE', 'RANGE_B')
c.nand('MSLW', ['CLK40', 'STROBE_EN', 'RANGE_B'], 'SLOW_N', note='slow strobe gate, minimum NAND')

# Gate the fast clock off in the slow range to save power
c.nand('MCF', ['CLK40', 'RANGE'], 'CLKF_N', note='fast clock gate, minimum NAND')
c.inverter('MCFI', 'CLKF_N', 'CLKF')

# Latch the start enable while CLKF is low
# BUSY can then never cut a running start pulse
c.nand('MEND', ['BUSY_N', 'STROBE_EN'], 'EN_D_N', note='start enable, minimum NAND')
c.nmos('MTGN', 'EN_LAT_N', 'CLKF_N', 'EN_D_N', 0.42, 0.15, 'latch transmission gate, minimum')
c.pmos('MTGP', 'EN_LAT_N', 'CLKF', 'EN_D_N', 0.42, 0.15, 'latch transmission gate, minimum')
c.inverter('MENL', 'EN_LAT_N', 'EN_LAT', note='latch forward inverter, minimum')
c.pmos('MKP1', 'KEEP_P', 'EN_LAT', 'VDD', 0.42, 0.15, 'clocked keeper, minimum')
c.pmos('MKP2', 'EN_LAT_N', 'CLKF_N', 'KEEP_P', 0.42, 0.15, 'clocked keeper, off while transparent')
c.nmos('MKN2', 'EN_LAT_N', 'CLKF', 'KEEP_N', 0.42, 0.15, 'clocked keeper, off while transparent')
c.nmos('MKN1', 'KEEP_N', 'EN_LAT', 'VSS', 0.42, 0.15, 'clocked keeper, minimum')

# Draw the start one-shot, its width set by a long-L inverter chain
for i, (a, y) in enumerate([('CLKF', 'DLY1'), ('DLY1', 'DLY2'), ('DLY2', 'CLKD_N')]):
    c.inverter('MDL%d' % i, a, y, L=P['Ldl'], note='long L sets the start pulse near 2.5 ns, longer than a slow first decision')
c.nand('MST', ['CLKF', 'CLKD_N', 'EN_LAT'], 'START_N', note='start pulse, minimum NAND')
c.inverter('MSTI', 'START_N', 'START')

# Draw the set-dominant busy flag, BUSY = START or (BUSY and HOLD)
c.inverter('MBCI', 'BUSY_CLR', 'BUSY_CLR_N')
c.nand('MHLD', ['BUSY_CLR_N', 'STROBE_EN', 'DISC', 'RANGE'], 'HOLD_N', note='busy hold term, minimum NAND')
c.inverter('MHLI', 'HOLD_N', 'HOLD')

# Draw the AOI21, BUSY_N = not((BUSY and HOLD) or START)
c.pmos('MBSP0', 'BUSY_PA', 'BUSY', 'VDD', 0.42, 0.15, 'AOI21 pull-up, minimum')
c.pmos('MBSP1', 'BUSY_PA', 'HOLD', 'VDD', 0.42, 0.15, 'AOI21 pull-up, minimum')
c.pmos('MBSP2', 'BUSY_N', 'START', 'BUSY_PA', 0.42, 0.15, 'AOI21 pull-up, minimum')
c.nmos('MBSN0', 'BUSY_N', 'BUSY', 'BUSY_NA', 0.42, 0.15, 'AOI21 pull-down, minimum')
c.nmos('MBSN1', 'BUSY_NA', 'HOLD', 'VSS', 0.42, 0.15, 'AOI21 pull-down, minimum')
c.nmos('MBSN2', 'BUSY_N', 'START', 'VSS', 0.42, 0.15, 'AOI21 pull-down, minimum')
c.inverter('MBSI', 'BUSY_N', 'BUSY', note='busy output inverter, minimum')

# Draw the starving bias, IOSC into an NMOS diode with no other static branch
c.nmos('MOSCB', 'IOSC', 'IOSC', 'VSS', P['Wb'], P['Lb'], 'IOSC diode, long L for mirror accuracy')
c.nmos('MOSCC', 'VSS', 'IOSC', 'VSS', P['Wc'], P['Lc'], 'MOS decoupling, keeps the loop edges off the starving bias')

# Draw the current-starved pair
# Only the pull-down is starved, so each loop edge crosses one slow fall
c.pmos('MSA_P0', 'DLD1', 'DEC', 'VDD', 0.42, 0.15, 'fast rise, minimum')
c.pmos('MSA_P1', 'DLD1', 'RANGE', 'VDD', 0.42, 0.15, 'holds the pair idle in the slow range')
c.nmos('MSA_N0', 'DLD1', 'DEC', 'SA_M', 0.42, 0.15, 'switch in the starved stack')
c.nmos('MSA_N1', 'SA_M', 'RANGE', 'SA_S', 0.42, 0.15, 'range gate in the starved stack')
c.nmos('MSA_NS', 'SA_S', 'IOSC', 'VSS', P['Ws'], P['Lb'], 'starving source, mirror ratio sets the loop period')
c.pmos('MSB_P', 'DEC_D', 'DLD1', 'VDD', 0.42, 0.15, 'fast rise, minimum')
c.nmos('MSB_N', 'DEC_D', 'DLD1', 'SB_S', 0.42, 0.15, 'switch in the starved stack')
c.nmos('MSB_NS', 'SB_S', 'IOSC', 'VSS', P['Ws'], P['Lb'], 'starving source, same ratio as MSA_NS')
c.nmos('MLD1', 'VSS', 'DLD1', 'VSS', P['Nload'], 1.0, 'MOS load sets the starved fall')
c.nmos('MLD2', 'VSS', 'DEC_D', 'VSS', P['Nload'], 1.0, 'MOS load sets the starved fall')

# Draw the loop strobe and output select
# STROBE = not(SLOW_N and START_N and (BD_N or DEC_D))
c.nand('MBD', ['BUSY', 'DISC'], 'BD_N', note='loop runs while busy and above, minimum NAND')
c.nmos('MSON0', 'STROBE', 'SLOW_N', 'SO_N1', P['Wson'], 0.15, 'strobe driver stack, sized for about 20 fF')
c.nmos('MSON1', 'SO_N1', 'START_N', 'SO_N2', P['Wson'], 0.15, 'strobe driver stack, sized for about 20 fF')
c.nmos('MSON2', 'SO_N2', 'BD_N', 'VSS', P['Wson'], 0.15, 'strobe driver stack, sized for about 20 fF')
c.nmos('MSON3', 'SO_N2', 'DEC_D', 'VSS', P['Wson'], 0.15, 'loop edge that ends the strobe, no extra gate delay')
c.pmos('MSOP0', 'STROBE', 'SLOW_N', 'VDD', P['Wsop'], 0.15, 'slow strobe pull-up')
c.pmos('MSOP1', 'STROBE', 'START_N', 'VDD', P['Wsop'], 0.15, 'start pulse pull-up')
c.pmos('MSOP2', 'SO_P1', 'BD_N', 'VDD', P['Wsop2'], 0.15, 'loop pull-up, series pair sized up')
c.pmos('MSOP3', 'STROBE', 'DEC_D', 'SO_P1', P['Wsop2'], 0.15, 'loop edge that starts the strobe, no extra gate delay')

# Add the wire estimates
for net in ('RANGE_B', 'SLOW_N', 'CLKF_N', 'CLKF', 'EN_D_N', 'EN_LAT_N', 'EN_LAT', 'DLY1', 'DLY2', 'CLKD_N',
            'START_N', 'START', 'BUSY_CLR_N', 'HOLD_N', 'HOLD', 'BUSY_N', 'DLD1', 'DEC_D', 'BD_N', 'SO_N1', 'SO_N2',
            'SO_P1', 'IOSC'):
    c.cap('CW_' + net, net, 'VSS', '1f', 'wire estimate')
c.cap('CW_BUSY', 'BUSY', 'VSS', '2f', 'wire estimate')
c.write(OUT, 'piaz_osc')

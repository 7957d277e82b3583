# piaz_csa, piaz_bias and piaz_inj schematics

import json
import os
import sys

# Keep __pycache__ out of the source tree
sys.dont_write_bytecode = True

from schematic import CompactSchematic, command_line

HERE = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(HERE, 'sizes.json')) as f:
    OUT, P = command_line(json.load(f))


def csa():
    s = CompactSchematic(__file__)
    for name, direction in [('IN', 'in'), ('CSA_OUT', 'out'), ('RANGE', 'in'), ('VBP', 'in'), ('VCP', 'in'),
                            ('VBN', 'in'), ('VCN', 'in'), ('VBK', 'in'), ('VREF', 'in'), ('FB_CF', 'in'),
                            ('FB_KRUM', 'in'), ('VDD', 'inout'), ('VSS', 'inout')]:
        s.port(name, direction)
    s.text('Charge-sensitive amplifier')
    s.text('FB_CF and FB_KRUM are tied to CSA_OUT at the level above; the stability testbench breaks the loops there')

    # Draw the folded cascode
    s.fet('M1', P['m1_model'], 'FOLD', 'IN', 'VSS', 'VSS', P['m1_w'], P['m1_l'], P['m1_nf'],
          'input device, near weak inversion for gm/Id')
    s.fet('M2', 'pfet_01v8', 'FOLD', 'VBP_F', 'VDD', 'VDD', P['pu_w'], P['pu_l'], 1, '9 bias units, 4.5 uA', mult=9)
    s.fet('M28', 'pfet_01v8_lvt', 'VBP', 'VSS', 'VBP_F', 'VBP', 0.42, 20, 1,
          'MOS resistor, a few MOhm, filters the 9x mirror noise')
    s.fet('M29', 'pfet_01v8', 'VDD', 'VBP_F', 'VDD', 'VDD', P['cbp_w'], P['cbp_l'], 1, 'MOS capacitor, about 200 fF')
    s.fet('M3', 'pfet_01v8', 'CSA_OUT', 'VCP', 'FOLD', 'VDD', P['mpc_w'], P['mpc_l'], 1, 'folded cascode, 0.5 uA')
    s.fet('M4', 'nfet_01v8', 'CSA_OUT', 'VCN', 'LOAD', 'VSS', P['mnlc_w'], P['mnlc_l'], 1, 'load cascode')
    s.fet('M5', 'nfet_01v8', 'LOAD', 'VBN', 'VSS', 'VSS', P['nu_w'], P['nu_l'], 1, 'load, 2 bias units, 0.5 uA', mult=2)

    # Draw the feedback capacitor, two units in series
    s.mim('C1', 'IN', 'CF_MID', 'Cf upper unit, top plate on IN')
    s.mim('C2', 'CF_MID', 'FB_CF', 'Cf lower unit')
    s.fet('M27', 'nfet_01v8', 'CF_MID', 'VSS', 'VSS', 'VSS', 0.42, 0.5, 1,
          'off device: its junction gives the floating Cf node a DC level')

    # Draw the Krummenacher tail and pair
    # The IKRUM units switch at the drain so that VBK sees no step
    for k in range(4):
        s.fet('M%d' % (30 + 2 * k), 'pfet_01v8', 'KRUM_U%d' % k, 'VBK', 'VDD', 'VDD', P['mkt_w'], P['mkt_tail_l'], 1,
              'IKRUM unit, 15 nA, L trimmed for the stack current' if k == 0 else 'IKRUM unit, long L for matching')
        s.fet('M%d' % (31 + 2 * k), 'pfet_01v8', 'KRUM_CAS', 'VSS' if k == 0 else 'RANGE_N', 'KRUM_U%d' % k, 'VDD',
              0.42, 0.5, 1, 'always on, matches the range switches' if k == 0 else 'RANGE switch')
    s.fet('M38', 'pfet_01v8', 'RANGE_N', 'RANGE', 'VDD', 'VDD', 0.42, 0.5, 1, 'RANGE inverter')
    s.fet('M39', 'nfet_01v8', 'RANGE_N', 'RANGE', 'VSS', 'VSS', 0.42, 0.5, 1, 'RANGE inverter, static')
    s.fet('M7', 'pfet_01v8', 'KRUM_TAIL', 'VCP', 'KRUM_CAS', 'VDD', P['mkc_w'], P['mkc_l'], 1, 'tail cascode')
    s.fet('M8', 'pfet_01v8_lvt', 'IN', 'VREF', 'KRUM_TAIL', 'KRUM_TAIL', P['mk_w'], P['mk_l'], 1,
          'lvt: headroom with the gates at 0.4 V')
    s.fet('M9', 'pfet_01v8_lvt', 'COMP', 'FB_KRUM', 'KRUM_TAIL', 'KRUM_TAIL', P['mk9_w'], P['mk9_l'], 1,
          'short: little load on CSA_OUT')

    # Draw the leakage compensation
    # Its four units switch at the drain with RANGE, as the tail units do
    for k in range(4):
        gate = 'VDD' if k == 0 else 'RANGE'
        s.fet('M%d' % (10 + 4 * k), 'nfet_01v8', 'COMP_D%d' % k, 'COMP', 'VSS', 'VSS', P['mcu_w'], P['mcu_l'], 1,
              'compensation diode unit, long L: weak inversion at 7.5 nA')
        s.fet('M%d' % (11 + 4 * k), 'nfet_01v8', 'COMP', gate, 'COMP_D%d' % k, 'VSS', P['msw_w'], P['msw_l'], 1,
              'always on, matches the range switches' if k == 0 else 'RANGE switch')
        s.fet('M%d' % (12 + 4 * k), 'nfet_01v8', 'COMP_M%d' % k, 'COMP', 'VSS', 'VSS', P['mcu_w'], P['mcu_l'], 1,
              'compensation mirror unit, matches the diode unit')
        s.fet('M%d' % (13 + 4 * k), 'nfet_01v8', 'IN', gate, 'COMP_M%d' % k, 'VSS', P['msw_w'], P['msw_l'], 1,
              'always on, matches the range switches' if k == 0 else 'RANGE switch, small: little charge on IN')
    s.fet('M26', 'pfet_01v8', 'VSS', 'COMP', 'VSS', 'VSS', P['mcf_w'], P['mcf_l'], 1,
          'accumulation MOS capacitor, compensation filter')

    # Add the wire load estimates
    loads = [('IN', '2f'), ('CSA_OUT', '2f'), ('FOLD', '2f'), ('VBP_F', '1f'), ('LOAD', '1f'), ('CF_MID', '1f'),
             ('KRUM_CAS', '1f'), ('KRUM_TAIL', '1f'), ('COMP', '2f')]
    loads += [('COMP_D%d' % i, '0.5f') for i in range(4)] + [('COMP_M%d' % i, '0.5f') for i in range(4)]
    loads += [('KRUM_U%d' % i, '0.5f') for i in range(4)] + [('RANGE_N', '1f')]
    for k, (net, value) in enumerate(loads, start=3):
        s.cap('C%d' % k, net, 'VSS', value)
    k = 3 + len(loads)
    s.cap('C%d' % k, 'CF_MID', 'VSS', '0.9f', 'bottom plate, 10% of a unit')
    s.cap('C%d' % (k + 1), 'FB_CF', 'VSS', '0.9f', 'bottom plate, 10% of a unit')
    s.write(OUT, 'piaz_csa')


def bias():
    s = CompactSchematic(__file__)
    for name, direction in [('IREF', 'in'), ('RANGE', 'in'), ('VCM', 'out'), ('IPRE', 'out'), ('IOSC', 'out'),
                            ('VBP', 'out'), ('VCP', 'out'), ('VBN', 'out'), ('VCN', 'out'), ('VBK', 'out'),
                            ('VREF', 'out'), ('VDD', 'inout'), ('VSS', 'inout')]:
        s.port(name, direction)
    s.text('Bias: mirrors from IREF and references')
    s.text('RANGE is not used here: the IKRUM units switch at the tail in piaz_csa, together with the compensation mirror')

    # Number the transistors M1, M2, ... in drawing order
    index = [1]

    def fet(*args, **kwargs):
        s.fet('M%d' % index[0], *args, **kwargs)
        index[0] += 1

    nw, nl = P['nu_w'], P['nu_l']
    pw, pl = P['pu_w'], P['pu_l']

    # Draw the NMOS reference, four units
    fet('nfet_01v8', 'VBN', 'VDD', 'IREF', 'VSS', 1, 0.15, note='pass device, keeps the pin off the reference net')
    for k in range(4):
        fet('nfet_01v8', 'VBN', 'VBN', 'VSS', 'VSS', nw, nl, note='reference unit, 250 nA, L 4 for matching')

    # Draw the PMOS master
    # Its two NMOS feed units have no cascode, so the chain starts without VCN
    for k in range(2):
        fet('nfet_01v8', 'VBP', 'VBN', 'VSS', 'VSS', nw, nl, note='feeds the PMOS master, no cascode: VCN depends on VBP')
    fet('pfet_01v8', 'VBP', 'VBP', 'VDD', 'VDD', pw, pl, note='PMOS master unit, 0.5 uA')

    # Draw the cascode bias generators
    fet('pfet_01v8', 'VCN', 'VBP', 'VDD', 'VDD', P['gcnf_w'], P['gcnf_l'], note='feeds the VCN diode')
    fet('nfet_01v8', 'VCN', 'VCN', 'VSS', 'VSS', P['gcn_w'], P['gcn_l'], note='VCN diode, low W/L sets the cascode margin')
    fet('nfet_01v8', 'VCP_CAS', 'VBN', 'VSS', 'VSS', P['gcp_nw'], P['gcp_nl'], note='feeds the VCP diode')
    fet('nfet_01v8', 'VCP', 'VCN', 'VCP_CAS', 'VSS', P['gcp_nw'], 1, note='cascode')
    fet('pfet_01v8', 'VCP', 'VCP', 'VDD', 'VDD', P['gcp_w'], P['gcp_l'], note='VCP diode, low W/L sets the cascode margin')

    # Draw the IPRE and IOSC sources
    for k in range(3):
        fet('pfet_01v8', 'IPRE_CAS', 'VBP', 'VDD', 'VDD', pw, pl, note='IPRE unit, 0.5 uA')
    fet('pfet_01v8', 'IPRE', 'VCP', 'IPRE_CAS', 'VDD', P['pc_w'] * 3, P['pc_l'], note='cascode')
    fet('pfet_01v8', 'IOSC_CAS', 'VBP', 'VDD', 'VDD', pw, pl, note='IOSC, 1 unit')
    fet('pfet_01v8', 'IOSC', 'VCP', 'IOSC_CAS', 'VDD', P['pc_w'], P['pc_l'], note='cascode')

    # Draw the IKRUM reference
    # Four units in series (62 nA) feed a diode of four tail units
    for k in range(4):
        drain = 'VBK' if k == 0 else 'KS%d' % k
        source = 'VSS' if k == 3 else 'KS%d' % (k + 1)
        fet('nfet_01v8', drain, 'VBN', source, 'VSS', nw, nl, note='IKRUM stack unit, four in series give 62 nA')
    for k in range(4):
        fet('pfet_01v8', 'VBK', 'VBK', 'VDD', 'VDD', P['mkt_w'], P['mkt_l'], note='IKRUM diode unit, same as a tail unit')

    # Draw the Krummenacher reference
    fet('pfet_01v8', 'VREF', 'VBP', 'VDD', 'VDD', P['gcn_pw'], P['gcn_pl'], note='feeds VREF')
    fet(P['vref_model'], 'VREF', 'VREF', 'VSS', 'VSS', P['vref_w'], P['vref_l'], note='VREF diode, 0.4 V')

    # Draw the VCM generator
    fet('pfet_01v8', 'VCM', 'VBP', 'VDD', 'VDD', P['gcn_pw'], P['gcn_pl'], note='feeds VCM')
    fet('nfet_01v8', 'VCM', 'VCM', 'VSS', 'VSS', P['vcm_w'], P['vcm_l'], note='strong inversion: small corner spread')

    # Add the decoupling and wire load estimates
    s.mim('C1', 'VCM', 'VSS', 'VCM decoupling')
    s.mim('C2', 'VCM', 'VSS', 'VCM decoupling')
    s.mim('C3', 'VREF', 'VSS', 'VREF filter')
    s.mim('C4', 'VREF', 'VSS', 'VREF filter')
    nets = ['IREF', 'VBN', 'VBP', 'VCN', 'VCP', 'VCP_CAS', 'IPRE_CAS', 'IOSC_CAS', 'VBK', 'KS1', 'KS2', 'KS3']
    for k, net in enumerate(nets, start=5):
        s.cap('C%d' % k, net, 'VSS', '0.3f' if net.startswith('KS') else '1f')
    s.write(OUT, 'piaz_bias')


def inj():
    s = CompactSchematic(__file__)
    for name, direction in [('IN', 'inout'), ('INJ', 'in'), ('VCAL_HI', 'in'), ('VCAL_LO', 'in'),
                            ('VDD', 'inout'), ('VSS', 'inout')]:
        s.port(name, direction)
    s.text('Injection: Cinj bottom plate stepped from VCAL_HI to VCAL_LO')
    s.mim('C1', 'IN', 'PLATE', 'Cinj, one unit, top plate on IN')
    s.fet('M1', 'pfet_01v8', 'INJ_N', 'INJ', 'VDD', 'VDD', 0.42, 0.15, 1, 'INJ inverter, minimum size')
    s.fet('M2', 'nfet_01v8', 'INJ_N', 'INJ', 'VSS', 'VSS', 0.42, 0.15, 1, 'INJ inverter, minimum size')

    # Draw the transmission gates
    s.fet('M3', 'nfet_01v8', 'PLATE', 'INJ_N', 'VCAL_HI', 'VSS', 0.42, 0.15, 1, 'VCAL_HI gate, on while INJ=0')
    s.fet('M4', 'pfet_01v8', 'PLATE', 'INJ', 'VCAL_HI', 'VDD', 0.42, 0.15, 1, 'PMOS half, minimum size: the plate is driven')
    s.fet('M5', 'nfet_01v8', 'PLATE', 'INJ', 'VCAL_LO', 'VSS', 0.42, 0.15, 1, 'VCAL_LO gate, on while INJ=1')
    s.fet('M6', 'pfet_01v8', 'PLATE', 'INJ_N', 'VCAL_LO', 'VDD', 0.42, 0.15, 1, 'PMOS half, minimum size')

    # Add the bottom plate and wire load estimates
    s.cap('C2', 'PLATE', 'VSS', '0.9f', 'bottom plate, 10% of a unit')
    s.cap('C3', 'PLATE', 'VSS', '1f')
    s.cap('C4', 'INJ_N', 'VSS', '1f')
    s.write(OUT, 'piaz_inj')


if __name__ == '__main__':
    csa()
    bias()
    inj()

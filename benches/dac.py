import os
import resource
import subprocess
import sys

from meas import dac as meas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                              'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
BITS = 10


# The code index is swept in one DC analysis, and each bit reaches the DAC through a
# kit inverter as the logic drives it, so the sources carry the inverted level.
def deck(header, netlist, vdd, prefix, codes):
    ports = ' '.join(f'dac{bit}' for bit in range(BITS - 1, -1, -1))
    lines = ['dac bench, DC sweep over the carries',
             f'.include {header}',
             f'.include {netlist}',
             f'.include {STANDARD_CELLS}',
             f'vvdd vdd 0 {vdd}',
             'vvss vss 0 0',
             f'ven_in en_in 0 {vdd}',
             'xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2',
             'vindex index 0 0',
             'bcode code 0 v=pwl(v(index), ' + ', '.join(f'{index}, {code}' for index, code in enumerate(codes)) + ')']
    for bit in range(BITS):
        weight, carry = 2 ** bit, 2 ** (bit + 1)
        lines.append(f'bbit{bit} bit{bit} 0 v={vdd} * (1 - (floor(v(code) / {weight} + 1e-6)'
                     f' - 2 * floor(v(code) / {carry} + 1e-6)))')
        lines.append(f'xbit{bit} bit{bit} vss vss vdd vdd dac{bit} sky130_fd_sc_hd__inv_1')
    lines += ['',
              'xbias vdd vss en ibias bias_core',
              f'xdac vdd vss en ibias {ports} vbp vbn dco_dac',
              '',
              '* a ring starve device reads the output current',
              'xprobe pd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 mult=1 m=1',
              'vprobe pd half 0',
              f'vhalf half 0 {vdd / 2}',
              '.control',
              'set num_threads=1',
              f'dc vindex 0 {len(codes) - 1} 1',
              f'wrdata {prefix}.txt i(vprobe)',
              '.endc',
              '.end',
              '']
    return '\n'.join(lines)


def main():
    run_dir = os.environ['SIGNOFF_DIR']
    prefix = os.path.join(run_dir, 'sweep')
    codes = meas.sweep_codes()
    with open(prefix + '.sp', 'w') as handle:
        handle.write(deck(os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'],
                          float(os.environ['SIGNOFF_VDD']), prefix, codes))
    if os.path.exists(prefix + '.txt'):
        os.remove(prefix + '.txt')
    done = subprocess.run(['ngspice', '-b', prefix + '.sp'], capture_output=True, text=True, cwd=run_dir)
    with open(prefix + '.log', 'w') as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or 'rror' in done.stdout:
        raise RuntimeError(f'ngspice failed on {prefix}.sp, see {prefix}.log')

    current = meas.read_sweep(prefix + '.txt', codes)
    backward, smallest = meas.monotonic_figures(current, meas.carries())

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f'backward_steps = {backward}')
    print(f'smallest_step_lsb = {smallest:.6g}')
    print(f'full_scale_ratio = {current[meas.DAC_CODES - 1] / current[0]:.6g}')
    print(f'cpu_s = {usage.ru_utime + usage.ru_stime:.6g}')


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        print(f'dac bench failed: {error}', file=sys.stderr)
        sys.exit(1)

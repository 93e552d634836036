import os
import random
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = os.getcwd()
TOOL = os.path.join(ROOT, 'tools', 'layout_rules.py')
WORK = os.path.join(ROOT, 'build', 'layout-rules-tests')
DISTANCE_TOLERANCE_UM = 0.02

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL = {'metal1': (8, 0), 'metal2': (10, 0), 'metal3': (30, 0), 'metal4': (50, 0), 'metal5': (67, 0),
         'topmetal2': (134, 0)}

# name -> reason, for a case that fails and is known
LISTED_MISSES = {}

passed = 0
failed = 0


# HELPERS
def check(name, condition, detail):
    global passed, failed
    if condition:
        print(f"PASS {name}")
        passed += 1
    elif name in LISTED_MISSES:
        print(f"MISS {name} (listed: {LISTED_MISSES[name]})")
    else:
        print(f"FAIL {name}: {detail}")
        failed += 1


def write_gds(path, shapes, cells=('top',)):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name in cells:
        cell = layout.create_cell(cell_name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(path)


def tool(*arguments):
    result = subprocess.run([sys.executable, TOOL, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(' = ')
        if equals:
            values[name] = value
    return values


def mismatch(values, expected):
    for name, want in expected.items():
        got = values.get(name)
        if got is None:
            return f"{name} missing"
        if isinstance(want, float):
            try:
                number = float(got)
            except ValueError:
                return f"{name} = {got}, expected {want}"
            if abs(number - want) > DISTANCE_TOLERANCE_UM:
                return f"{name} = {got}, expected {want}"
        elif want == 'none':
            if not got.startswith('none'):
                return f"{name} = {got}, expected none"
        elif got != want:
            return f"{name} = {got}, expected {want}"
    return None


def case(name, shapes, status, expected):
    for order, listed in (('forward', shapes), ('reverse', shapes[::-1])):
        path = os.path.join(WORK, f"{name}.{order}.gds")
        write_gds(path, listed)
        code, output, message = tool(path)
        detail = mismatch(figures(output), expected)
        if code != status:
            detail = f"exit {code}, expected {status}; {message.strip()}"
        check(f"{name} ({order})", detail is None, detail)


def tie(x=0.0, y=0.0, contacted=True):
    shapes = [(ACTIV, (x, y, x + 2, y + 2)), (PSD, (x - 0.5, y - 0.5, x + 2.5, y + 2.5))]
    if contacted:
        shapes.append((CONT, (x + 0.9, y + 0.9, x + 1.1, y + 1.1)))
    return shapes


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def lines(layer, width, length, space, other_width):
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + other_width, length))]


shutil.rmtree(WORK, ignore_errors=True)
os.makedirs(WORK)

# LU.B
# The tie is 0..2 um on both axes; distances are from its edge or corner to the far part of the N+
case('lub_far_end_25um', tie() + nplus(25, 0, 27, 2), 1,
     {'lub_violations': '1', 'lub_max_distance_um': 25.0})
case('lub_far_end_15um', tie() + nplus(15, 0, 17, 2), 0,
     {'lub_violations': '0', 'lub_max_distance_um': 15.0})
case('lub_long_area_near_edge_3um_far_end_25um', tie() + nplus(5, 0, 27, 2), 1,
     {'lub_violations': '1', 'lub_max_distance_um': 25.0})
case('lub_diagonal_17um', tie() + nplus(12, 12, 14, 14), 0,
     {'lub_violations': '0', 'lub_max_distance_um': 16.971})
case('lub_diagonal_21um', tie() + nplus(15, 15, 17, 17), 1,
     {'lub_violations': '1', 'lub_max_distance_um': 21.213})
case('lub_two_ties_nearest_counts', tie() + tie(x=40) + nplus(25, 0, 27, 2), 0,
     {'lub_violations': '0', 'lub_max_distance_um': 15.0})
case('lub_nplus_in_nwell_ignored', tie() + nplus(25, 0, 27, 2) + [(NWELL, (24, -1, 28, 3))], 0,
     {'lub_violations': '0', 'lub_nplus_areas': '0', 'lub_max_distance_um': 'none'})
case('lub_uncontacted_pplus_is_no_tie', tie(contacted=False) + nplus(15, 0, 17, 2), 1,
     {'lub_violations': '1', 'lub_substrate_ties': '0', 'lub_max_distance_um': 'none'})
case('lub_no_nplus', tie(), 0, {'lub_violations': '0', 'lub_max_distance_um': 'none'})

# WIDE-LINE SPACING
metal1 = METAL['metal1']
case('metal1_wide_1um_space_0.20', lines(metal1, 1, 5, 0.20, 0.2), 1,
     {'metal1_wide_space_violations': '1', 'metal1_wide_space_min_um': 0.20})
case('metal1_wide_1um_space_0.25', lines(metal1, 1, 5, 0.25, 0.2), 0,
     {'metal1_wide_space_violations': '0', 'metal1_wide_space_min_um': 0.25})
case('metal1_two_wide_space_0.20', lines(metal1, 1, 5, 0.20, 1), 1,
     {'metal1_wide_space_violations': '1', 'metal1_wide_space_min_um': 0.20})
case('metal1_width_0.30_is_not_wide', lines(metal1, 0.3, 5, 0.20, 0.3), 0,
     {'metal1_wide_space_violations': '0', 'metal1_wide_space_min_um': 'none'})
case('metal1_run_1.0_is_not_above_1', [(metal1, (0, 0, 1, 5)), (metal1, (1.2, 0, 1.4, 1))], 0,
     {'metal1_wide_space_violations': '0'})
case('metal1_wide_12um_space_0.50', lines(metal1, 12, 20, 0.50, 0.2), 1,
     {'metal1_wide_space_violations': '1', 'metal1_wide_space_min_um': 0.50})
case('metal1_wide_12um_space_0.65', lines(metal1, 12, 20, 0.65, 0.2), 0,
     {'metal1_wide_space_violations': '0', 'metal1_wide_space_min_um': 0.65})
for name in ('metal2', 'metal3', 'metal4', 'metal5'):
    case(f"{name}_wide_0.5um_space_0.22", lines(METAL[name], 0.5, 5, 0.22, 0.2), 1,
         {f"{name}_wide_space_violations": '1', f"{name}_wide_space_min_um": 0.22,
          'metal1_wide_space_violations': '0'})
    case(f"{name}_wide_0.5um_space_0.25", lines(METAL[name], 0.5, 5, 0.25, 0.2), 0,
         {f"{name}_wide_space_violations": '0', f"{name}_wide_space_min_um": 0.25})
case('metal2_width_0.39_is_not_wide', lines(METAL['metal2'], 0.39, 5, 0.22, 0.2), 0,
     {'metal2_wide_space_violations': '0', 'metal2_wide_space_min_um': 'none'})
topmetal2 = METAL['topmetal2']
case('topmetal2_wide_6um_space_4', lines(topmetal2, 6, 60, 4, 2), 1,
     {'topmetal2_wide_space_violations': '1', 'topmetal2_wide_space_min_um': 4.0})
case('topmetal2_wide_6um_space_5.5', lines(topmetal2, 6, 60, 5.5, 2), 0,
     {'topmetal2_wide_space_violations': '0', 'topmetal2_wide_space_min_um': 5.5})
case('topmetal2_run_50_is_not_above_50', lines(topmetal2, 6, 50, 4, 2), 0,
     {'topmetal2_wide_space_violations': '0'})
case('topmetal2_inside_ind_not_checked', lines(topmetal2, 6, 60, 4, 2) + [(IND, (-5, -5, 17, 65))], 0,
     {'topmetal2_wide_space_violations': '0'})

# BROKEN INPUT
code, output, message = tool(os.path.join(WORK, 'missing.gds'))
check('missing_gds', code == 2 and not output and 'no GDS file' in message,
      f"exit {code}, stdout {output!r}, stderr {message!r}")

garbled = os.path.join(WORK, 'garbled.gds')
with open(garbled, 'wb') as handle:
    handle.write(random.Random(1).randbytes(4096))
code, output, message = tool(garbled)
check('garbled_gds', code == 2 and not output and 'not a readable GDS' in message,
      f"exit {code}, stdout {output!r}, stderr {message!r}")

whole = os.path.join(WORK, 'whole.gds')
write_gds(whole, tie() + nplus(15, 0, 17, 2))
truncated = os.path.join(WORK, 'truncated.gds')
with open(whole, 'rb') as source, open(truncated, 'wb') as handle:
    data = source.read()
    handle.write(data[:len(data) // 2])
code, output, message = tool(truncated)
check('truncated_gds', code == 2 and not output and 'not a readable GDS' in message,
      f"exit {code}, stdout {output!r}, stderr {message!r}")

code, output, message = tool(whole, '--cell', 'nosuch')
check('no_such_cell', code == 2 and not output and 'no cell nosuch' in message,
      f"exit {code}, stdout {output!r}, stderr {message!r}")

two_tops = os.path.join(WORK, 'two_tops.gds')
write_gds(two_tops, tie() + nplus(25, 0, 27, 2), cells=('first', 'second'))
code, output, message = tool(two_tops)
check('two_top_cells_need_cell', code == 2 and not output and 'top cells' in message,
      f"exit {code}, stdout {output!r}, stderr {message!r}")
code, output, message = tool(two_tops, '--cell', 'second')
check('two_top_cells_named', code == 1 and figures(output).get('lub_violations') == '1',
      f"exit {code}, stdout {output!r}, stderr {message!r}")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)

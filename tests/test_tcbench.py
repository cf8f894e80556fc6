import numpy as np

from benches.tcbench import box_ppm, off_points

ON = [1.0, 5e-6, 1.5e-6, 1e-4, 1e-4, 0.0]


def test_box_of_a_line_is_its_slope():
    temp = np.arange(-40.0, 126.0, 5.0)
    vref = 1.0 + 20e-6 * (temp - 27)
    assert abs(box_ppm(temp, vref) - 20.0) < 1e-9


def test_box_of_a_parabola_uses_its_peak_and_its_worse_end():
    temp = np.array(sorted(set(np.arange(-40.0, 126.0, 5.0)) | {27.0}))
    vref = 1.0 - 0.5e-6 * (temp - 40) ** 2
    expected = (0.5e-6 * 85 ** 2) / (1.0 - 0.5e-6 * 13 ** 2) / 165 * 1e6
    assert abs(box_ppm(temp, vref) - expected) < 1e-9


def test_failed_and_off_points_are_marked():
    table = np.array([[0.0] + ON,
                      [5.0] + [np.nan] * 6,
                      [10.0, 0.45] + ON[1:],
                      [15.0] + ON[:2] + [1e-9] + ON[3:],
                      [20.0] + ON[:3] + [3e-3] + ON[4:],
                      [25.0] + ON[:4] + [6e-3] + ON[5:],
                      [30.0] + ON[:4] + [0.1] + ON[5:]])
    assert off_points(table).tolist() == [False, True, True, True, True, False, True]

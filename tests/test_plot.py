from sherot import plot, stimulus

from test_linearity import LSB_VOLTS
from test_measure import sine_record



def test_plot_of_a_short_record(tmp_path):
    values = [0.01 + LSB_VOLTS * code for code in stimulus.coded_sine()]
    picture = tmp_path / "convert.png"
    assert plot.main([str(sine_record(tmp_path, values)), str(picture)]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

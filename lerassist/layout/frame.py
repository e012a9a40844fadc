# ======================================================================
# frame.py   column pitch and shared tracks of the periphery
# ======================================================================

from dataclasses import dataclass

from lerassist.layout.primitives import snap

BOOST_NETS         = ("NBLT", "BOOSTT", "BOOSTC", "NBLC")
BOOST_TRACK_LAYER  = "Metal3"
BOOST_TRACK_WIDTH  = 0.25
BOOST_TRACK_INSET  = 0.70
BOOST_TRACK_PITCH  = 0.80


@dataclass(frozen=True)
class ColumnFrame:
    """What every cell of the column shares with the bitcell: pitch and tracks, all in um."""
    pitch:              float
    bitline_layer:      str
    bitline_width:      float
    bitline_x:          float
    boost_track_layer:  str
    boost_track_width:  float
    boost_tracks:       dict

    @property
    def bitline_boxes(self):
        """Left and right edges of the BL and BLB tracks."""
        return {
            "BL":  (snap(self.bitline_x), snap(self.bitline_x + self.bitline_width)),
            "BLB": (snap(self.pitch - self.bitline_x - self.bitline_width), snap(self.pitch - self.bitline_x)),
        }


def column_frame(bitcell):
    """The frame of a column of the given bitcell geometry.

    The four boost nets cross between write_driver and boost_cap on vertical
    tracks at these centres, mirror-symmetric about the column's axis.
    """
    pitch = bitcell.width
    inner = snap(BOOST_TRACK_INSET + BOOST_TRACK_PITCH)
    tracks = {
        "NBLT":   snap(BOOST_TRACK_INSET),
        "BOOSTT": inner,
        "BOOSTC": snap(pitch - inner),
        "NBLC":   snap(pitch - BOOST_TRACK_INSET),
    }
    return ColumnFrame(pitch=pitch, bitline_layer=bitcell.bitline_layer, bitline_width=bitcell.bitline_width,
                       bitline_x=bitcell.bitline_x, boost_track_layer=BOOST_TRACK_LAYER,
                       boost_track_width=BOOST_TRACK_WIDTH, boost_tracks=tracks)

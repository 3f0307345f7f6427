import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')


def main(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config('text-visible', 'false')
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == '__main__':
    main(*sys.argv[1:3])

"""PNG of a drawn cell with the kit's layer colours (KLayout)."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
HIDDEN = {'EXTBlock', 'NoRCX', 'Substrate', 'TEXT', 'prBoundary', 'HeatTrans', 'Recog'}


def render(gds, png, width):
    if not os.path.isfile(gds):
        sys.exit(f'layout_png: {gds}: no such file')
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    for props in view.each_layer():
        name = props.source_name or props.name.split(' ')[0]
        if any(h.lower() in (props.name or '').lower() for h in HIDDEN):
            props.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f'layout_png: {png} ({width} x {height})')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: layout_png.py IN.gds OUT.png')
    render(sys.argv[1], sys.argv[2], 900)

# papavol_amp layout picture: the drawn GDS in the kit's layer colours, for doc/ (make layout).
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 1000)

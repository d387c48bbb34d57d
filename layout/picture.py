# Layout picture for the documentation, run by klayout -zz with gds, png and layers set
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 800)

# klayout -zz -r doc/tile_picture.py -rd gds=build/gds/sram5t_tile.gds -rd png=doc/sram5t_tile.png
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, True)  # noqa: F821, set by klayout -rd
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 260, 1300)  # noqa: F821
